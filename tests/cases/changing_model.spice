* changing_model.spice
* Load of the cache test deck, edited in a copy by the test

.param cload=1p
