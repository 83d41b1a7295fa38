/* The tt_025C_1v80 sample cut off inside the cell_fall table of mv_inv_wp1 */
library ("mivolt_cells_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    revision : 1.0;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");

    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;

    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";

    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);

    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        values ("0.0000000000, 0.0083333333, 0.0166666670", \
                "0.0000000000, 0.0192088180, 0.0384176350", \
                "0.0000000000, 0.0442774400, 0.0885548810", \
                "0.0000000000, 0.1020620700, 0.2041241500", \
                "0.0000000000, 0.2352590100, 0.4705180100", \
                "0.0000000000, 0.4166666700, 0.8333333300", \
                "0.0000000000, 0.5422856800, 1.0845714000", \
                "0.0000000000, 1.2500000000, 2.5000000000");
    }

    lu_table_template ("del_1_35_33") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000, 1.7447000000, 1.9894000000, 2.4787900000, 2.9681900000, 3.4575900000, 4.0216300000, 4.5856800000, 5.7137700000, 6.2778200000, 6.8418600000, 7.9699400000, 9.2701200000, 10.5703000000, 11.8704000000, 13.1706000000, 14.4707000000, 15.7709000000, 17.0710000000, 18.3712000000");
        index_2 ("0.0005000000, 0.0007087920, 0.0009175850, 0.0011263800, 0.0013351700, 0.0014745600, 0.0016139400, 0.0018927100, 0.0024502500, 0.0030077900, 0.0035653300, 0.0043097500, 0.0050541600, 0.0057985700, 0.0065429800, 0.0072873900, 0.0080318000, 0.0095206200, 0.0105146000, 0.0115085000, 0.0125024000, 0.0134963000, 0.0154841000, 0.0174719000, 0.0194597000, 0.0214475000, 0.0254232000, 0.0360395000, 0.0466557000, 0.0678883000, 0.0962371000, 0.1245860000, 0.1812840000");
    }

    lu_table_template ("del_1_35_25") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000, 1.7447000000, 1.9894000000, 2.4787900000, 2.9681900000, 3.4575900000, 4.0216300000, 4.5856800000, 5.7137700000, 6.2778200000, 6.8418600000, 7.9699400000, 9.2701200000, 10.5703000000, 11.8704000000, 13.1706000000, 14.4707000000, 15.7709000000, 17.0710000000, 18.3712000000");
        index_2 ("0.0005000000, 0.0007087920, 0.0009175850, 0.0013351700, 0.0016139400, 0.0018927100, 0.0024502500, 0.0030077900, 0.0035653300, 0.0043097500, 0.0050541600, 0.0057985700, 0.0065429800, 0.0080318000, 0.0095206200, 0.0115085000, 0.0134963000, 0.0174719000, 0.0254232000, 0.0360395000, 0.0466557000, 0.0678883000, 0.0962371000, 0.1245860000, 0.1812840000");
    }

    cell ("mv_inv_wp1") {
        area : 3.7536000000;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0017328511;
            rise_capacitance : 0.0017328250;
            fall_capacitance : 0.0017328772;
            max_transition : 18.3712000000;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_transition : 18.3712000000;
            max_capacitance : 0.1812840000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_35_33") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000, 1.7447000000, 1.9894000000, 2.4787900000, 2.9681900000, 3.4575900000, 4.0216300000, 4.5856800000, 5.7137700000, 6.2778200000, 6.8418600000, 7.9699400000, 9.2701200000, 10.5703000000, 11.8704000000, 13.1706000000, 14.4707000000, 15.7709000000, 17.0710000000, 18.3712000000");
                    index_2 ("0.0005000000, 0.0007087920, 0.0009175850, 0.0011263800, 0.0013351700, 0.0014745600, 0.0016139400, 0.0018927100, 0.0024502500, 0.0030077900, 0.0035653300, 0.0043097500, 0.0050541600, 0.0057985700, 0.0065429800, 0.0072873900, 0.0080318000, 0.0095206200, 0.0105146000, 0.0115085000, 0.0125024000, 0.0134963000, 0.0154841000, 0.0174719000, 0.0194597000, 0.0214475000, 0.0254232000, 0.0360395000, 0.0466557000, 0.0678883000, 0.0962371000, 0.1245860000, 0.1812840000");
                    values ("0.0162449400, 0.0182334700, 0.0201932100, 0.0221275900, 0.0240403800, 0.0253049600, 0.0265623400, 0.0290563000, 0.0339750000, 0.0388226400, 0.0436196800, 0.0499695100, 0.0562726900, 0.0625453300, 0.0687917000, 0.0750203600, 0.0812372500, 0.0936346800, 0.1018961000, 0.1101507000, 0.1183965000, 0.1266352000, 0.1430948000, 0.1595371000, 0.1759807000, 0.1924139000, 0.2252547000, 0.3128985000, 0.4005211000, 0.5756928000, 0.8095605000, 1.0434190000, 1.5110590000", \
                        "0.0213849900, 0.0232177000, 0.0250534600, 0.0268891100, 0.0287213000, 0.0299425000, 0.0311624600, 0.0335957400, 0.0384416300, 0.0432585400, 0.0480501900, 0.0544123400, 0.0607404400, 0.0670442700, 0.0733250300, 0.0795859600, 0.0858341200, 0.0982952700, 0.1065937000, 0.1148784000, 0.1231526000, 0.1314179000, 0.1479277000, 0.1644181000, 0.1808907000, 0.1973507000, 0.2302405000, 0.3179690000, 0.4056388000, 0.5808673000, 0.8147574000, 1.0486310000, 1.5163170000", \
                        "0.0266535300, 0.0290224400, 0.0311755700, 0.0330325000, 0.0347979000, 0.0359812000, 0.0371640300, 0.0395347300, 0.0442816800, 0.0490269300, 0.0537643700, 0.0600815000, 0.0663800800, 0.0726680900, 0.0789395200, 0.0852003200, 0.0914493800, 0.1039248000, 0.1122299000, 0.1205231000, 0.1288081000, 0.1370938000, 0.1536254000, 0.1701440000, 0.1866397000, 0.2031210000, 0.2360413000, 0.3238487000, 0.4115564000, 0.5868307000, 0.8207667000, 1.0546650000, 1.5223520000", \
                        "0.0306410400, 0.0334640800, 0.0360200600, 0.0383738200, 0.0405663600, 0.0419563700, 0.0432949700, 0.0457379800, 0.0504024100, 0.0550845000, 0.0597724900, 0.0660341100, 0.0722943500, 0.0785499500, 0.0848000800, 0.0910404400, 0.0972801300, 0.1097395000, 0.1180416000, 0.1263326000, 0.1346194000, 0.1428991000, 0.1594408000, 0.1759631000, 0.1924665000, 0.2089532000, 0.2419118000, 0.3297447000, 0.4174947000, 0.5928228000, 0.8267767000, 1.0607170000, 1.5284380000", \
                        "0.0377781000, 0.0414878100, 0.0448439400, 0.0479279800, 0.0507951500, 0.0526086900, 0.0543512200, 0.0576544800, 0.0636801600, 0.0691172900, 0.0740784700, 0.0802415500, 0.0864131300, 0.0925975300, 0.0987868100, 0.1049780000, 0.1111740000, 0.1235672000, 0.1318396000, 0.1401067000, 0.1483698000, 0.1566377000, 0.1731600000, 0.1896650000, 0.2061618000, 0.2226517000, 0.2556089000, 0.3434948000, 0.4312649000, 0.6066654000, 0.8406891000, 1.0746420000, 1.5423980000", \
                        "0.0433634800, 0.0477788400, 0.0517883200, 0.0554792400, 0.0589127900, 0.0610852500, 0.0631725800, 0.0671283000, 0.0743343900, 0.0808190600, 0.0867644900, 0.0940554700, 0.1007753000, 0.1069725000, 0.1131136000, 0.1192582000, 0.1254129000, 0.1377351000, 0.1459673000, 0.1542015000, 0.1624378000, 0.1706788000, 0.1871581000, 0.2036310000, 0.2201067000, 0.2365822000, 0.2695137000, 0.3573723000, 0.4451518000, 0.6205489000, 0.8546215000, 1.0885970000, 1.5564010000", \
                        "0.0488167100, 0.0538779600, 0.0584983600, 0.0627680600, 0.0667528100, 0.0692761100, 0.0717024000, 0.0763081900, 0.0847021200, 0.0922553800, 0.0991759200, 0.1076463000, 0.1154330000, 0.1226781000, 0.1294866000, 0.1359193000, 0.1420366000, 0.1542880000, 0.1624795000, 0.1706779000, 0.1788758000, 0.1870843000, 0.2035097000, 0.2199475000, 0.2363868000, 0.2528288000, 0.2857353000, 0.3735267000, 0.4612989000, 0.6366711000, 0.8707153000, 1.1047150000, 1.5725480000", \
                        "0.0536714600, 0.0592485700, 0.0643673300, 0.0691164400, 0.0735619400, 0.0763843600, 0.0791024500, 0.0842691800, 0.0937005000, 0.1022047000, 0.1099965000, 0.1195348000, 0.1282963000, 0.1364378000, 0.1440780000, 0.1512976000, 0.1581618000, 0.1709797000, 0.1791415000, 0.1873058000, 0.1954757000, 0.2036525000, 0.2200223000, 0.2364107000, 0.2528167000, 0.2692217000, 0.3020578000, 0.3897794000, 0.4774770000, 0.6528374000, 0.8868872000, 1.1208700000, 1.5887160000", \
                        "0.0623672800, 0.0687398100, 0.0746327800, 0.0801378700, 0.0853175200, 0.0886213400, 0.0918096600, 0.0978944400, 0.1090669000, 0.1191900000, 0.1284875000, 0.1398906000, 0.1503721000, 0.1601147000, 0.1692447000, 0.1778675000, 0.1860494000, 0.2013398000, 0.2108808000, 0.2199794000, 0.2286930000, 0.2370526000, 0.2533466000, 0.2696544000, 0.2859766000, 0.3023116000, 0.3350376000, 0.4225582000, 0.5101311000, 0.6853935000, 0.9193295000, 1.1532630000, 1.6210730000", \
                        "0.0714130800, 0.0784933700, 0.0850643000, 0.0912281400, 0.0970557000, 0.1007826000, 0.1043918000, 0.1113002000, 0.1240640000, 0.1357014000, 0.1464360000, 0.1596484000, 0.1718191000, 0.1831485000, 0.1937810000, 0.2038138000, 0.2133425000, 0.2311292000, 0.2422141000, 0.2527740000, 0.2628765000, 0.2725799000, 0.2909380000, 0.3081475000, 0.3245092000, 0.3407841000, 0.3733761000, 0.4606429000, 0.5480590000, 0.7231173000, 0.9569298000, 1.1907510000, 1.6585100000", \
                        "0.0798214500, 0.0874835700, 0.0946087600, 0.1013070000, 0.1076535000, 0.1117224000, 0.1156680000, 0.1232386000, 0.1372914000, 0.1501716000, 0.1621072000, 0.1768511000, 0.1904750000, 0.2031817000, 0.2151197000, 0.2264085000, 0.2371278000, 0.2571467000, 0.2696266000, 0.2815112000, 0.2928759000, 0.3037713000, 0.3243995000, 0.3436958000, 0.3618923000, 0.3791795000, 0.4119453000, 0.4989633000, 0.5862133000, 0.7610339000, 0.9947028000, 1.2284280000, 1.6960580000", \
                        "0.0954470900, 0.1040648000, 0.1120927000, 0.1196523000, 0.1268288000, 0.1314391000, 0.1359200000, 0.1445307000, 0.1606083000, 0.1754437000, 0.1892846000, 0.2064982000, 0.2225010000, 0.2374991000, 0.2516372000, 0.2650424000, 0.2778028000, 0.3016868000, 0.3165934000, 0.3308007000, 0.3443848000, 0.3574191000, 0.3820733000, 0.4051259000, 0.4268342000, 0.4474078000, 0.4857841000, 0.5760649000, 0.6629913000, 0.8373224000, 1.0706300000, 1.3041010000, 1.7714970000", \
                        "0.1122278000, 0.1217273000, 0.1305917000, 0.1389504000, 0.1468962000, 0.1519998000, 0.1569659000, 0.1665267000, 0.1844136000, 0.2009905000, 0.2165185000, 0.2359284000, 0.2540690000, 0.2711586000, 0.2873277000, 0.3027151000, 0.3173988000, 0.3449740000, 0.3622400000, 0.3787090000, 0.3944856000, 0.4096373000, 0.4383111000, 0.4651257000, 0.4904021000, 0.5143377000, 0.5589369000, 0.6625881000, 0.7519848000, 0.9258233000, 1.1586090000, 1.3917810000, 1.8587460000", \
                        "0.1281809000, 0.1384189000, 0.1479850000, 0.1570162000, 0.1656019000, 0.1711230000, 0.1764958000, 0.1868426000, 0.2062327000, 0.2242345000, 0.2411343000, 0.2623186000, 0.2821923000, 0.3009667000, 0.3188031000, 0.3358212000, 0.3520967000, 0.3827743000, 0.4020293000, 0.4204383000, 0.4380924000, 0.4550811000, 0.4872591000, 0.5174059000, 0.5458298000, 0.5727601000, 0.6229655000, 0.7394915000, 0.8390187000, 1.0147200000, 1.2470060000, 1.4798470000, 1.9464070000", \
                        "0.1435782000, 0.1544420000, 0.1646134000, 0.1742269000, 0.1833723000, 0.1892573000, 0.1949823000, 0.2060203000, 0.2267063000, 0.2459373000, 0.2640139000, 0.2867086000, 0.3080464000, 0.3282509000, 0.3474911000, 0.3658837000, 0.3835129000, 0.4168285000, 0.4378052000, 0.4579011000, 0.4772034000, 0.4958002000, 0.5310838000, 0.5641946000, 0.5954273000, 0.6250855000, 0.6803623000, 0.8087177000, 0.9181962000, 1.1038580000, 1.3357290000, 1.5682190000, 2.0342450000", \
                        "0.1585743000, 0.1699845000, 0.1806910000, 0.1908124000, 0.2004569000, 0.2066640000, 0.2127061000, 0.2243529000, 0.2462026000, 0.2665226000, 0.2856414000, 0.3096703000, 0.3322795000, 0.3537296000, 0.3741849000, 0.3937741000, 0.4125870000, 0.4482125000, 0.4707051000, 0.4922747000, 0.5130294000, 0.5330374000, 0.5711021000, 0.6068609000, 0.6406711000, 0.6727770000, 0.7327037000, 0.8720023000, 0.9907970000, 1.1914360000, 1.4247090000, 1.6568450000, 2.1223910000", \
                        "0.1754942000, 0.1874530000, 0.1986913000, 0.2093420000, 0.2194949000, 0.2260355000, 0.2324055000, 0.2446895000, 0.2677435000, 0.2891940000, 0.3093899000, 0.3347867000, 0.3587147000, 0.3814390000, 0.4031247000, 0.4239225000, 0.4439295000, 0.4819007000, 0.5059145000, 0.5289979000, 0.5512432000, 0.5727138000, 0.6136168000, 0.6521583000, 0.6886230000, 0.7233238000, 0.7881483000, 0.9391268000, 1.0679790000, 1.2853030000, 1.5274660000, 1.7592270000, 2.2242480000", \
                        "0.1921285000, 0.2045590000, 0.2162662000, 0.2273826000, 0.2379944000, 0.2448341000, 0.2514978000, 0.2643560000, 0.2884976000, 0.3109817000, 0.3321551000, 0.3587956000, 0.3839066000, 0.4077723000, 0.4305668000, 0.4524460000, 0.4735149000, 0.5135506000, 0.5389405000, 0.5633506000, 0.5869137000, 0.6096844000, 0.6531580000, 0.6941654000, 0.7330559000, 0.7700891000, 0.8394411000, 1.0012120000, 1.1394470000, 1.3725500000, 1.6299570000, 1.8618840000, 2.3262290000", \
                        "0.2247684000, 0.2379881000, 0.2504935000, 0.2624055000, 0.2738000000, 0.2811533000, 0.2883266000, 0.3021883000, 0.3282548000, 0.3525544000, 0.3754639000, 0.4042919000, 0.4314980000, 0.4573725000, 0.4821075000, 0.5058763000, 0.5287906000, 0.5724098000, 0.6001177000, 0.6268432000, 0.6526901000, 0.6777068000, 0.7255824000, 0.7709182000, 0.8140307000, 0.8551795000, 0.9324723000, 1.1137140000, 1.2691130000, 1.5314140000, 1.8204250000, 2.0674760000, 2.5309320000", \
                        "0.2569168000, 0.2707159000, 0.2838512000, 0.2964100000, 0.3084620000, 0.3162471000, 0.3238488000, 0.3385564000, 0.3662779000, 0.3921544000, 0.4165700000, 0.4473168000, 0.4763477000, 0.5039582000, 0.5303930000, 0.5557817000, 0.5802799000, 0.6269881000, 0.6566718000, 0.6853452000, 0.7131096000, 0.7400160000, 0.7916360000, 0.8406286000, 0.8873264000, 0.9320257000, 1.0161700000, 1.2144650000, 1.3851940000, 1.6740220000, 1.9922270000, 2.2636360000, 2.7362450000", \
                        "0.2887119000, 0.3029800000, 0.3166233000, 0.3297215000, 0.3423117000, 0.3504731000, 0.3584473000, 0.3738868000, 0.4030373000, 0.4303071000, 0.4560553000, 0.4885097000, 0.5191664000, 0.5483428000, 0.5762715000, 0.6031204000, 0.6290250000, 0.6784413000, 0.7098894000, 0.7402797000, 0.7697041000, 0.7982784000, 0.8531349000, 0.9053123000, 0.9551384000, 1.0028870000, 1.0930600000, 1.3064730000, 1.4910610000, 1.8042320000, 2.1496020000, 2.4438520000, 2.9419150000", \
                        "0.3250869000, 0.3397743000, 0.3538902000, 0.3674919000, 0.3806136000, 0.3891319000, 0.3974713000, 0.4136451000, 0.4442479000, 0.4729357000, 0.5000520000, 0.5342770000, 0.5666147000, 0.5974158000, 0.6268866000, 0.6552564000, 0.6826169000, 0.7348460000, 0.7680967000, 0.8002467000, 0.8314023000, 0.8616733000, 0.9198354000, 0.9752391000, 1.0282230000, 1.0790910000, 1.1753450000, 1.4042840000, 1.6032870000, 1.9421200000, 2.3166160000, 2.6356630000, 3.1739070000", \
                        "0.3612677000, 0.3762747000, 0.3907798000, 0.4047895000, 0.4183649000, 0.4271880000, 0.4358278000, 0.4526274000, 0.4845072000, 0.5144420000, 0.5427875000, 0.5785911000, 0.6124582000, 0.6447237000, 0.6756084000, 0.7053451000, 0.7340325000, 0.7888086000, 0.8237121000, 0.8574525000, 0.8901680000, 0.9219493000, 0.9830706000, 1.0413210000, 1.0971600000, 1.1508150000, 1.2524690000, 1.4952570000, 1.7072570000, 2.0696810000, 2.4712170000, 2.8135910000, 3.3905180000", \
                        "0.4332883000, 0.4487522000, 0.4638063000, 0.4784462000, 0.4927066000, 0.5020107000, 0.5111453000, 0.5289664000, 0.5629502000, 0.5950172000, 0.6254548000, 0.6640004000, 0.7005322000, 0.7353707000, 0.7687701000, 0.8009140000, 0.8319727000, 0.8912577000, 0.9290458000, 0.9656095000, 1.0010620000, 1.0355340000, 1.1018370000, 1.1651380000, 1.2258530000, 1.2842810000, 1.3953390000, 1.6619780000, 1.8966450000, 2.3008730000, 2.7515220000, 3.1366230000, 3.7855730000", \
                        "0.4692090000, 0.4848226000, 0.5000707000, 0.5149628000, 0.5294716000, 0.5389666000, 0.5483090000, 0.5665456000, 0.6013971000, 0.6343803000, 0.6657365000, 0.7054887000, 0.7431928000, 0.7791824000, 0.8136853000, 0.8469112000, 0.8790122000, 0.9403268000, 0.9794182000, 1.0172400000, 1.0539310000, 1.0895990000, 1.1582670000, 1.2237920000, 1.2866760000, 1.3472440000, 1.4623870000, 1.7395480000, 1.9842360000, 2.4071270000, 2.8801520000, 3.2850560000, 3.9675560000", \
                        "0.5050731000, 0.5208118000, 0.5362351000, 0.5513124000, 0.5660627000, 0.5757199000, 0.5852281000, 0.6038303000, 0.6394818000, 0.6732588000, 0.7054667000, 0.7463079000, 0.7851132000, 0.8221610000, 0.8577069000, 0.8919705000, 0.9250447000, 0.9882756000, 1.0285880000, 1.0675890000, 1.1054340000, 1.1422330000, 1.2130900000, 1.2807290000, 1.3456460000, 1.4081860000, 1.5271740000, 1.8140820000, 2.0680110000, 2.5083980000, 3.0024500000, 3.4261900000, 4.1409060000", \
                        "0.5767180000, 0.5926506000, 0.6083140000, 0.6237162000, 0.6388135000, 0.6487438000, 0.6585354000, 0.6777415000, 0.7147146000, 0.7499260000, 0.7835810000, 0.8264225000, 0.8671606000, 0.9061436000, 0.9435978000, 0.9796780000, 1.0146030000, 1.0813010000, 1.1238830000, 1.1650750000, 1.2050480000, 1.2439300000, 1.3188010000, 1.3903330000, 1.4589880000, 1.5251700000, 1.6511650000, 1.9557530000, 2.2264360000, 2.6985160000, 3.2314460000, 3.6901540000, 4.4655350000", \
                        "0.6592086000, 0.6752820000, 0.6911510000, 0.7067934000, 0.7222052000, 0.7323610000, 0.7423992000, 0.7621404000, 0.8003290000, 0.8368976000, 0.8719525000, 0.9167195000, 0.9594436000, 1.0003650000, 1.0397170000, 1.0776970000, 1.1144500000, 1.1847700000, 1.2296660000, 1.2731520000, 1.3153510000, 1.3563910000, 1.4354320000, 1.5110070000, 1.5835300000, 1.6534760000, 1.7867120000, 2.1093460000, 2.3970950000, 2.9014350000, 3.4744530000, 3.9698050000, 4.8098210000", \
                        "0.7416498000, 0.7578201000, 0.7738169000, 0.7896453000, 0.8052723000, 0.8155898000, 0.8258188000, 0.8459727000, 0.8851334000, 0.9227743000, 0.9590331000, 1.0054440000, 1.0498350000, 1.0924670000, 1.1335120000, 1.1731580000, 1.2115660000, 1.2851160000, 1.3321050000, 1.3776440000, 1.4218430000, 1.4648410000, 1.5476820000, 1.6269080000, 1.7029640000, 1.7763450000, 1.9161360000, 2.2550090000, 2.5579200000, 3.0909310000, 3.6998350000, 4.2286180000, 5.1281520000", \
                        "0.8240467000, 0.8402819000, 0.8563937000, 0.8723357000, 0.8881315000, 0.8985852000, 0.9089413000, 0.9294201000, 0.9693402000, 1.0078860000, 1.0451190000, 1.0929440000, 1.1388100000, 1.1829310000, 1.2254780000, 1.2666260000, 1.3065300000, 1.3829710000, 1.4318830000, 1.4792730000, 1.5252860000, 1.5700820000, 1.6564250000, 1.7389820000, 1.8183280000, 1.8948170000, 2.0406470000, 2.3943890000, 2.7110020000, 3.2699040000, 3.9113440000, 4.4707010000, 5.4253230000", \
                        "0.9064264000, 0.9227214000, 0.9388902000, 0.9549502000, 0.9708520000, 0.9813937000, 0.9918719000, 1.0125900000, 1.0531270000, 1.0924160000, 1.1305010000, 1.1795320000, 1.2266760000, 1.2721090000, 1.3160220000, 1.3585080000, 1.3997380000, 1.4788570000, 1.5294880000, 1.5785720000, 1.6262930000, 1.6727570000, 1.7623230000, 1.8479790000, 1.9302910000, 2.0097090000, 2.1611150000, 2.5286160000, 2.8578570000, 3.4404480000, 4.1116750000, 4.6989700000, 5.7050030000", \
                        "0.9887965000, 1.0051330000, 1.0213470000, 1.0374740000, 1.0534860000, 1.0640960000, 1.0746470000, 1.0955810000, 1.1366090000, 1.1765230000, 1.2152910000, 1.2653800000, 1.3136610000, 1.3602600000, 1.4053490000, 1.4490870000, 1.4915320000, 1.5730460000, 1.6253000000, 1.6759850000, 1.7252300000, 1.7732100000, 1.8657590000, 1.9543200000, 2.0394840000, 2.1215920000, 2.2782370000, 2.6585850000, 2.9995960000, 3.6040530000, 4.3024800000, 4.9158370000, 5.9698410000", \
                        "1.0711440000, 1.0875120000, 1.1037870000, 1.1199600000, 1.1360490000, 1.1467330000, 1.1573430000, 1.1784200000, 1.2198630000, 1.2602810000, 1.2996640000, 1.3506770000, 1.3999190000, 1.4475950000, 1.4937550000, 1.5385570000, 1.5821410000, 1.6659170000, 1.7195940000, 1.7717490000, 1.8224870000, 1.8718780000, 1.9671990000, 2.0585010000, 2.1462200000, 2.2309620000, 2.3924890000, 2.7848680000, 3.1369200000, 3.7616150000, 4.4855020000, 5.1229320000, 6.2219440000", \
                        "1.1535000000, 1.1698750000, 1.1861980000, 1.2024130000, 1.2185500000, 1.2292760000, 1.2399630000, 1.2611500000, 1.3029250000, 1.3437970000, 1.3836870000, 1.4354680000, 1.4856310000, 1.5341960000, 1.5813690000, 1.6271590000, 1.6717290000, 1.7575730000, 1.8126470000, 1.8661170000, 1.9181900000, 1.9689480000, 2.0669030000, 2.1607000000, 2.2509150000, 2.3380350000, 2.5042000000, 2.9080270000, 3.2704800000, 3.9142150000, 4.6618340000, 5.3218770000, 6.4630420000", \
                        "1.2358290000, 1.2522380000, 1.2685820000, 1.2848540000, 1.3010290000, 1.3117880000, 1.3225110000, 1.3438220000, 1.3858750000, 1.4270990000, 1.4674390000, 1.5199150000, 1.5708340000, 1.6202670000, 1.6682810000, 1.7150340000, 1.7605150000, 1.8482160000, 1.9046020000, 1.9593340000, 2.0126390000, 2.0646390000, 2.1650580000, 2.2612440000, 2.3538220000, 2.4432010000, 2.6137620000, 3.0284580000, 3.4007540000, 4.0624900000, 4.8323840000, 5.5135640000, 6.6945700000");
                }
                rise_transition ("del_1_35_33") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000, 1.7447000000, 1.9894000000, 2.4787900000, 2.9681900000, 3.4575900000, 4.0216300000, 4.5856800000, 5.7137700000, 6.2778200000, 6.8418600000, 7.9699400000, 9.2701200000, 10.5703000000, 11.8704000000, 13.1706000000, 14.4707000000, 15.7709000000, 17.0710000000, 18.3712000000");
                    index_2 ("0.0005000000, 0.0007087920, 0.0009175850, 0.0011263800, 0.0013351700, 0.0014745600, 0.0016139400, 0.0018927100, 0.0024502500, 0.0030077900, 0.0035653300, 0.0043097500, 0.0050541600, 0.0057985700, 0.0065429800, 0.0072873900, 0.0080318000, 0.0095206200, 0.0105146000, 0.0115085000, 0.0125024000, 0.0134963000, 0.0154841000, 0.0174719000, 0.0194597000, 0.0214475000, 0.0254232000, 0.0360395000, 0.0466557000, 0.0678883000, 0.0962371000, 0.1245860000, 0.1812840000");
                    values ("0.0119186400, 0.0145026300, 0.0170851400, 0.0196672500, 0.0222483700, 0.0239707200, 0.0256940900, 0.0291376300, 0.0360229700, 0.0429116800, 0.0497968300, 0.0589918600, 0.0681850000, 0.0773764000, 0.0865705400, 0.0957602900, 0.1049544000, 0.1233362000, 0.1356111000, 0.1478819000, 0.1601466000, 0.1724288000, 0.1969581000, 0.2215103000, 0.2460601000, 0.2705962000, 0.3196885000, 0.4507343000, 0.5818279000, 0.8439616000, 1.1939580000, 1.5440140000, 2.2438940000", \
                        "0.0129097900, 0.0150808300, 0.0173652500, 0.0197313100, 0.0222491600, 0.0239704200, 0.0256911000, 0.0291364000, 0.0360248800, 0.0429124600, 0.0497980500, 0.0589919200, 0.0681830600, 0.0773758400, 0.0865645900, 0.0957627900, 0.1049543000, 0.1233338000, 0.1356122000, 0.1478825000, 0.1601491000, 0.1724176000, 0.1969709000, 0.2215119000, 0.2460613000, 0.2705854000, 0.3196876000, 0.4507237000, 0.5818369000, 0.8439286000, 1.1939610000, 1.5439780000, 2.2439810000", \
                        "0.0165627700, 0.0182598800, 0.0201301200, 0.0221275700, 0.0242168100, 0.0256584700, 0.0271285600, 0.0301500300, 0.0364366300, 0.0429683100, 0.0497982500, 0.0589896600, 0.0681830100, 0.0773746500, 0.0865661700, 0.0957584600, 0.1049490000, 0.1233365000, 0.1356104000, 0.1478862000, 0.1601589000, 0.1724300000, 0.1969643000, 0.2215123000, 0.2460647000, 0.2705977000, 0.3196878000, 0.4507527000, 0.5818272000, 0.8439489000, 1.1939580000, 1.5439810000, 2.2439570000", \
                        "0.0203266300, 0.0224441400, 0.0239393400, 0.0256241600, 0.0274368500, 0.0287015700, 0.0300035100, 0.0327057400, 0.0384149400, 0.0444444900, 0.0507005200, 0.0593349400, 0.0682097700, 0.0773760300, 0.0865708500, 0.0957549500, 0.1049536000, 0.1233310000, 0.1356061000, 0.1478788000, 0.1601548000, 0.1724274000, 0.1969630000, 0.2215112000, 0.2460579000, 0.2706038000, 0.3196742000, 0.4507339000, 0.5818151000, 0.8439367000, 1.1939220000, 1.5440140000, 2.2439140000", \
                        "0.0263422800, 0.0291234900, 0.0316424000, 0.0339667300, 0.0361504200, 0.0375403900, 0.0388630200, 0.0409849200, 0.0456657200, 0.0507499600, 0.0561419400, 0.0637123200, 0.0716200700, 0.0798147600, 0.0882174700, 0.0967978700, 0.1055455000, 0.1233982000, 0.1356095000, 0.1478842000, 0.1601499000, 0.1724300000, 0.1969695000, 0.2215146000, 0.2460640000, 0.2706043000, 0.3196638000, 0.4507374000, 0.5818197000, 0.8439495000, 1.1939840000, 1.5440040000, 2.2438930000", \
                        "0.0315006500, 0.0348166300, 0.0377983100, 0.0405333000, 0.0430656600, 0.0446766100, 0.0462200800, 0.0491667400, 0.0546017400, 0.0591341700, 0.0638786500, 0.0706260400, 0.0777546600, 0.0852035800, 0.0929148200, 0.1008418000, 0.1089704000, 0.1257026000, 0.1371681000, 0.1488150000, 0.1606455000, 0.1726260000, 0.1969667000, 0.2215141000, 0.2460571000, 0.2705852000, 0.3196793000, 0.4507462000, 0.5818362000, 0.8439593000, 1.1939720000, 1.5440040000, 2.2439430000", \
                        "0.0366173500, 0.0404977100, 0.0439947500, 0.0471771700, 0.0501287600, 0.0519930100, 0.0537766300, 0.0571556700, 0.0633185600, 0.0689234200, 0.0741217300, 0.0802133900, 0.0866494600, 0.0934099700, 0.1004638000, 0.1077520000, 0.1152793000, 0.1308606000, 0.1416055000, 0.1525957000, 0.1637999000, 0.1751563000, 0.1983252000, 0.2220342000, 0.2461329000, 0.2706012000, 0.3196863000, 0.4507350000, 0.5818237000, 0.8439538000, 1.1939410000, 1.5440060000, 2.2439680000", \
                        "0.0411248500, 0.0455023100, 0.0494468200, 0.0530588700, 0.0563997300, 0.0585087300, 0.0605310800, 0.0643343300, 0.0712378900, 0.0774566100, 0.0831821700, 0.0902821900, 0.0966447400, 0.1028980000, 0.1094250000, 0.1162061000, 0.1232083000, 0.1377962000, 0.1479250000, 0.1583039000, 0.1689147000, 0.1797282000, 0.2018776000, 0.2246309000, 0.2478100000, 0.2714657000, 0.3196997000, 0.4507243000, 0.5818004000, 0.8439462000, 1.1939810000, 1.5439290000, 2.2438970000", \
                        "0.0490673700, 0.0542099700, 0.0589158400, 0.0632496500, 0.0672744500, 0.0698195800, 0.0722584200, 0.0768575500, 0.0851895700, 0.0926410200, 0.0994320700, 0.1077323000, 0.1153892000, 0.1225698000, 0.1293687000, 0.1356573000, 0.1418996000, 0.1549725000, 0.1640829000, 0.1734667000, 0.1831192000, 0.1929684000, 0.2132873000, 0.2343406000, 0.2559551000, 0.2780964000, 0.3235952000, 0.4507599000, 0.5818029000, 0.8439495000, 1.1939330000, 1.5440110000, 2.2439310000", \
                        "0.0572718400, 0.0630326500, 0.0683718900, 0.0733367700, 0.0779950800, 0.0809604900, 0.0838062500, 0.0891945300, 0.0989860800, 0.1077346000, 0.1157023000, 0.1253907000, 0.1342681000, 0.1424965000, 0.1502461000, 0.1575732000, 0.1645931000, 0.1777631000, 0.1860851000, 0.1946350000, 0.2034270000, 0.2124364000, 0.2311050000, 0.2504858000, 0.2705320000, 0.2911485000, 0.3338395000, 0.4546319000, 0.5820290000, 0.8439626000, 1.1939130000, 1.5439090000, 2.2439340000", \
                        "0.0649329200, 0.0711560700, 0.0769667900, 0.0824239100, 0.0875641200, 0.0908528700, 0.0940271400, 0.1000669000, 0.1111067000, 0.1210275000, 0.1300740000, 0.1410634000, 0.1511025000, 0.1603996000, 0.1690593000, 0.1772815000, 0.1850739000, 0.1996730000, 0.2088598000, 0.2177074000, 0.2260947000, 0.2344769000, 0.2518642000, 0.2699936000, 0.2886941000, 0.3080422000, 0.3482567000, 0.4632437000, 0.5858100000, 0.8439683000, 1.1939320000, 1.5440090000, 2.2439840000", \
                        "0.0794226300, 0.0862895200, 0.0927651400, 0.0989146400, 0.1047736000, 0.1085463000, 0.1122023000, 0.1192124000, 0.1322118000, 0.1440456000, 0.1549150000, 0.1682155000, 0.1803777000, 0.1916219000, 0.2021080000, 0.2119573000, 0.2212868000, 0.2386296000, 0.2494795000, 0.2597933000, 0.2696474000, 0.2791835000, 0.2973250000, 0.3144108000, 0.3313515000, 0.3487575000, 0.3851238000, 0.4902046000, 0.6041464000, 0.8483462000, 1.1939460000, 1.5439370000, 2.2439440000", \
                        "0.0953610900, 0.1027548000, 0.1097626000, 0.1164679000, 0.1228959000, 0.1270463000, 0.1310857000, 0.1388944000, 0.1535153000, 0.1669984000, 0.1795135000, 0.1949664000, 0.2091908000, 0.2223733000, 0.2347274000, 0.2463375000, 0.2573361000, 0.2776894000, 0.2903110000, 0.3023461000, 0.3137847000, 0.3247856000, 0.3455806000, 0.3650573000, 0.3835838000, 0.4012664000, 0.4351001000, 0.5316317000, 0.6370945000, 0.8667662000, 1.1974440000, 1.5439340000, 2.2439370000", \
                        "0.1108778000, 0.1186389000, 0.1260538000, 0.1331671000, 0.1400074000, 0.1444462000, 0.1487868000, 0.1571938000, 0.1730064000, 0.1877475000, 0.2015484000, 0.2186938000, 0.2345965000, 0.2494735000, 0.2634147000, 0.2765712000, 0.2890230000, 0.3121360000, 0.3265212000, 0.3401292000, 0.3530585000, 0.3655092000, 0.3888923000, 0.4107168000, 0.4313554000, 0.4509443000, 0.4877079000, 0.5796449000, 0.6783599000, 0.8953338000, 1.2117010000, 1.5469510000, 2.2439780000", \
                        "0.1261581000, 0.1341889000, 0.1419255000, 0.1493631000, 0.1565490000, 0.1612015000, 0.1657610000, 0.1746225000, 0.1914146000, 0.2071259000, 0.2219217000, 0.2404798000, 0.2577639000, 0.2740404000, 0.2893712000, 0.3038549000, 0.3176113000, 0.3432236000, 0.3591476000, 0.3743141000, 0.3886809000, 0.4024297000, 0.4283662000, 0.4524989000, 0.4751813000, 0.4966904000, 0.5367738000, 0.6314823000, 0.7250626000, 0.9310468000, 1.2344760000, 1.5587760000, 2.2440010000", \
                        "0.1412805000, 0.1495374000, 0.1574917000, 0.1651913000, 0.1726364000, 0.1775052000, 0.1822574000, 0.1915088000, 0.2090698000, 0.2256034000, 0.2412380000, 0.2609306000, 0.2793842000, 0.2968315000, 0.3133197000, 0.3289802000, 0.3439339000, 0.3718075000, 0.3891566000, 0.4056526000, 0.4213758000, 0.4364615000, 0.4646947000, 0.4910949000, 0.5157586000, 0.5391139000, 0.5824826000, 0.6839853000, 0.7753509000, 0.9720891000, 1.2637600000, 1.5777400000, 2.2464690000", \
                        "0.1585919000, 0.1670010000, 0.1751863000, 0.1831452000, 0.1908695000, 0.1958978000, 0.2008392000, 0.2104460000, 0.2287834000, 0.2461049000, 0.2625454000, 0.2833319000, 0.3029236000, 0.3215167000, 0.3391453000, 0.3559904000, 0.3720619000, 0.4022680000, 0.4211510000, 0.4390601000, 0.4562186000, 0.4725995000, 0.5035172000, 0.5322839000, 0.5591579000, 0.5846404000, 0.6317808000, 0.7412051000, 0.8361145000, 1.0244680000, 1.3037760000, 1.6068260000, 2.2569900000", \
                        "0.1758405000, 0.1843640000, 0.1927169000, 0.2008449000, 0.2087680000, 0.2139446000, 0.2190283000, 0.2289834000, 0.2479622000, 0.2659382000, 0.2830820000, 0.3048143000, 0.3253804000, 0.3449373000, 0.3636211000, 0.3814317000, 0.3985269000, 0.4307370000, 0.4509478000, 0.4701965000, 0.4886074000, 0.5062456000, 0.5395473000, 0.5706082000, 0.5996979000, 0.6270815000, 0.6779112000, 0.7952320000, 0.8960294000, 1.0805140000, 1.3492310000, 1.6420280000, 2.2751140000", \
                        "0.2103317000, 0.2189391000, 0.2274570000, 0.2358371000, 0.2440932000, 0.2495016000, 0.2548360000, 0.2652534000, 0.2853318000, 0.3044168000, 0.3226571000, 0.3458836000, 0.3680250000, 0.3891744000, 0.4094606000, 0.4289749000, 0.4477405000, 0.4832396000, 0.5056898000, 0.5272570000, 0.5478995000, 0.5677891000, 0.6053603000, 0.6404763000, 0.6734428000, 0.7045931000, 0.7623551000, 0.8949660000, 1.0074570000, 1.2000520000, 1.4519790000, 1.7270890000, 2.3282450000", \
                        "0.2448591000, 0.2534325000, 0.2620230000, 0.2705574000, 0.2789937000, 0.2845450000, 0.2900353000, 0.3008566000, 0.3217212000, 0.3416663000, 0.3607965000, 0.3852842000, 0.4086755000, 0.4311096000, 0.4526790000, 0.4734674000, 0.4935058000, 0.5318425000, 0.5561167000, 0.5794151000, 0.6019475000, 0.6236491000, 0.6648594000, 0.7036501000, 0.7401140000, 0.7745424000, 0.8386477000, 0.9856334000, 1.1097920000, 1.3196060000, 1.5656640000, 1.8263660000, 2.3990580000", \
                        "0.2794650000, 0.2879272000, 0.2965095000, 0.3051027000, 0.3136136000, 0.3192740000, 0.3249041000, 0.3359585000, 0.3574614000, 0.3781414000, 0.3980372000, 0.4235092000, 0.4479027000, 0.4713670000, 0.4940259000, 0.5159238000, 0.5371086000, 0.5775750000, 0.6034197000, 0.6283084000, 0.6523588000, 0.6755637000, 0.7199853000, 0.7618004000, 0.8013311000, 0.8389106000, 0.9086426000, 1.0692100000, 1.2046920000, 1.4315710000, 1.6856690000, 1.9352880000, 2.4833960000", \
                        "0.3194925000, 0.3277468000, 0.3362556000, 0.3448152000, 0.3534423000, 0.3591655000, 0.3648543000, 0.3761274000, 0.3981702000, 0.4194547000, 0.4400259000, 0.4665096000, 0.4919281000, 0.5164196000, 0.5400543000, 0.5630175000, 0.5852718000, 0.6279440000, 0.6552437000, 0.6815586000, 0.7071382000, 0.7319807000, 0.7793755000, 0.8242891000, 0.8669336000, 0.9075009000, 0.9832651000, 1.1583810000, 1.3060640000, 1.5524800000, 1.8250410000, 2.0691940000, 2.5935590000", \
                        "0.3596290000, 0.3677202000, 0.3760332000, 0.3845943000, 0.3931420000, 0.3988647000, 0.4046352000, 0.4160442000, 0.4384462000, 0.4602854000, 0.4814301000, 0.5087162000, 0.5349995000, 0.5603889000, 0.5849604000, 0.6087324000, 0.6319156000, 0.6764323000, 0.7049822000, 0.7326251000, 0.7594334000, 0.7855149000, 0.8355792000, 0.8831756000, 0.9285406000, 0.9718211000, 1.0528450000, 1.2411200000, 1.4006830000, 1.6658030000, 1.9568430000, 2.2089290000, 2.7139270000", \
                        "0.4402720000, 0.4479315000, 0.4559429000, 0.4642469000, 0.4726692000, 0.4783873000, 0.4841067000, 0.4955630000, 0.5184166000, 0.5409542000, 0.5629151000, 0.5914875000, 0.6191174000, 0.6458818000, 0.6719039000, 0.6972594000, 0.7219267000, 0.7693954000, 0.7999986000, 0.8296935000, 0.8585995000, 0.8868044000, 0.9412469000, 0.9932133000, 1.0429540000, 1.0906280000, 1.1807120000, 1.3924680000, 1.5729940000, 1.8741910000, 2.2017880000, 2.4812450000, 2.9760400000", \
                        "0.4807170000, 0.4881501000, 0.4959908000, 0.5041748000, 0.5125460000, 0.5181660000, 0.5238159000, 0.5353340000, 0.5582659000, 0.5809229000, 0.6032409000, 0.6322649000, 0.6604633000, 0.6878423000, 0.7144483000, 0.7403366000, 0.7656608000, 0.8144478000, 0.8458732000, 0.8765192000, 0.9063496000, 0.9354306000, 0.9916007000, 1.0453260000, 1.0970150000, 1.1466500000, 1.2404410000, 1.4624730000, 1.6527190000, 1.9705270000, 2.3158910000, 2.6091060000, 3.1141740000", \
                        "0.5212425000, 0.5284474000, 0.5361801000, 0.5441578000, 0.5524416000, 0.5580412000, 0.5636372000, 0.5750774000, 0.5980216000, 0.6208289000, 0.6433580000, 0.6727801000, 0.7014587000, 0.7293713000, 0.7565036000, 0.7829929000, 0.8087948000, 0.8587736000, 0.8910070000, 0.9223561000, 0.9530058000, 0.9829064000, 1.0407180000, 1.0961410000, 1.1493830000, 1.2007870000, 1.2981380000, 1.5294250000, 1.7286900000, 2.0627490000, 2.4254470000, 2.7321080000, 3.2551510000", \
                        "0.6024393000, 0.6093580000, 0.6166340000, 0.6244418000, 0.6324213000, 0.6378587000, 0.6434290000, 0.6546263000, 0.6774765000, 0.7004298000, 0.7232703000, 0.7532808000, 0.7826769000, 0.8113348000, 0.8394803000, 0.8669262000, 0.8937736000, 0.9457493000, 0.9793250000, 1.0121010000, 1.0440500000, 1.0753200000, 1.1360100000, 1.1943250000, 1.2505710000, 1.3047880000, 1.4082120000, 1.6561610000, 1.8720460000, 2.2359510000, 2.6320930000, 2.9657990000, 3.5284660000", \
                        "0.6962456000, 0.7027339000, 0.7098287000, 0.7171990000, 0.7249518000, 0.7303031000, 0.7356056000, 0.7465946000, 0.7690987000, 0.7920190000, 0.8149636000, 0.8453697000, 0.8753789000, 0.9048975000, 0.9337647000, 0.9620067000, 0.9897960000, 1.0436980000, 1.0786320000, 1.1127410000, 1.1460840000, 1.1787850000, 1.2421170000, 1.3032150000, 1.3623290000, 1.4194360000, 1.5286810000, 1.7928360000, 2.0252210000, 2.4204000000, 2.8527190000, 3.2164150000, 3.8247690000", \
                        "0.7902734000, 0.7965075000, 0.8032332000, 0.8103697000, 0.8177869000, 0.8228953000, 0.8280819000, 0.8387696000, 0.8608642000, 0.8835882000, 0.9065486000, 0.9371864000, 0.9675370000, 0.9975541000, 1.0270780000, 1.0560700000, 1.0845400000, 1.1400520000, 1.1760950000, 1.2113820000, 1.2458950000, 1.2797090000, 1.3455190000, 1.4089470000, 1.4703790000, 1.5300900000, 1.6442860000, 1.9222130000, 2.1687660000, 2.5920830000, 3.0579430000, 3.4503840000, 4.1038330000", \
                        "0.8843103000, 0.8903664000, 0.8968533000, 0.9036998000, 0.9108855000, 0.9158464000, 0.9208517000, 0.9312817000, 0.9528752000, 0.9753187000, 0.9981238000, 1.0287600000, 1.0594150000, 1.0897100000, 1.1196180000, 1.1491810000, 1.1783460000, 1.2351610000, 1.2720970000, 1.3083580000, 1.3438850000, 1.3787340000, 1.4466170000, 1.5121940000, 1.5757250000, 1.6375610000, 1.7561180000, 2.0459640000, 2.3050570000, 2.7537120000, 3.2505800000, 3.6700620000, 4.3679560000", \
                        "0.9785091000, 0.9842773000, 0.9905994000, 0.9972599000, 1.0041740000, 1.0089650000, 1.0139130000, 1.0239410000, 1.0450860000, 1.0672400000, 1.0897860000, 1.1203950000, 1.1509260000, 1.1815990000, 1.2118790000, 1.2417860000, 1.2713230000, 1.3292060000, 1.3670330000, 1.4040080000, 1.4404890000, 1.4762870000, 1.5458700000, 1.6134490000, 1.6788600000, 1.7425180000, 1.8649950000, 2.1653930000, 2.4355740000, 2.9066010000, 3.4324600000, 3.8782830000, 4.6183040000", \
                        "1.0728280000, 1.0782770000, 1.0844890000, 1.0909810000, 1.0975630000, 1.1022680000, 1.1070810000, 1.1169610000, 1.1376400000, 1.1592070000, 1.1816200000, 1.2119080000, 1.2425850000, 1.2731870000, 1.3037290000, 1.3340340000, 1.3639390000, 1.4227450000, 1.4612280000, 1.4989890000, 1.5360620000, 1.5725760000, 1.6439150000, 1.7129100000, 1.7802320000, 1.8455640000, 1.9714080000, 2.2812640000, 2.5613660000, 3.0528840000, 3.6054510000, 4.0757940000, 4.8575170000", \
                        "1.1674720000, 1.1724470000, 1.1783860000, 1.1847810000, 1.1913110000, 1.1957410000, 1.2003590000, 1.2099780000, 1.2302870000, 1.2514590000, 1.2735700000, 1.3035950000, 1.3341560000, 1.3648670000, 1.3953620000, 1.4259010000, 1.4561900000, 1.5156720000, 1.5546630000, 1.5931290000, 1.6309260000, 1.6680960000, 1.7407980000, 1.8114290000, 1.8800360000, 1.9469910000, 2.0758290000, 2.3945900000, 2.6832730000, 3.1933700000, 3.7709500000, 4.2642450000, 5.0858060000", \
                        "1.2620910000, 1.2667840000, 1.2724760000, 1.2786770000, 1.2850240000, 1.2895210000, 1.2938940000, 1.3033240000, 1.3229200000, 1.3439840000, 1.3655750000, 1.3954530000, 1.4256250000, 1.4564440000, 1.4870590000, 1.5175170000, 1.5480970000, 1.6081540000, 1.6476080000, 1.6866000000, 1.7250190000, 1.7628350000, 1.8368270000, 1.9088270000, 1.9787550000, 2.0470920000, 2.1789070000, 2.5053680000, 2.8020520000, 3.3291320000, 3.9296940000, 4.4447590000, 5.3045290000", \
                        "1.3567560000, 1.3614160000, 1.3666470000, 1.3725200000, 1.3789220000, 1.3831570000, 1.3876700000, 1.3965430000, 1.4160910000, 1.4365420000, 1.4578140000, 1.4873210000, 1.5174260000, 1.5479420000, 1.5786470000, 1.6092440000, 1.6397790000, 1.7003640000, 1.7402510000, 1.7795510000, 1.8185370000, 1.8569320000, 1.9320080000, 2.0052460000, 2.0765230000, 2.1461060000, 2.2806100000, 2.6140270000, 2.9181930000, 3.4609010000, 4.0828120000, 4.6184760000, 5.5157020000");
                }
                cell_fall ("del_1_35_33") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000, 1.7447000000, 1.9894000000, 2.4787900000, 2.9681900000, 3.4575900000, 4.0216300000, 4.5856800000, 5.7137700000, 6.2778200000, 6.8418600000, 7.9699400000, 9.2701200000, 10.5703000000, 11.8704000000, 13.1706000000, 14.4707000000, 15.7709000000, 17.0710000000, 18.3712000000");
