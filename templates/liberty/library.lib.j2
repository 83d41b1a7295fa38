/* {{ generated }} */
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    revision : 1.0;
    time_unit : "{{ header.time_unit }}";
    voltage_unit : "{{ header.voltage_unit }}";
    current_unit : "{{ header.current_unit }}";
    pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
    leakage_power_unit : "{{ header.leakage_power_unit }}";
    capacitive_load_unit ({{ header.capacitive_load_unit[0] }}, "{{ header.capacitive_load_unit[1] }}");

{% for key, value in header.thresholds.items() %}
    {{ key }} : {{ value }};
{% endfor %}
    slew_derate_from_library : {{ header.slew_derate }};

    nom_process : 1.0;
    nom_voltage : {{ corner.vdd }};
    nom_temperature : {{ corner.temp }};
    operating_conditions ("{{ corner.name }}") {
        process : 1.0;
        voltage : {{ corner.vdd }};
        temperature : {{ corner.temp }};
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "{{ corner.name }}";

    voltage_map ("VPWR", {{ corner.vdd }});
    voltage_map ("VPB", {{ corner.vdd }});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);

    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "{{ header.waveform.name }}";
        index_1 ("{{ waveform.slews }}");
        index_2 ("{{ waveform.shares }}");
        values ({% for row in waveform.rows %}"{{ row }}"{{ ", \\\n                " if not loop.last }}{% endfor %});
    }
{% for template in templates %}

    lu_table_template ("{{ template.name }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ template.slews }}");
        index_2 ("{{ template.loads }}");
    }
{% endfor %}
{% for cell in cells %}

    cell ("{{ cell.name }}") {
        area : {{ cell.area }};
        driver_waveform_rise : "{{ header.waveform.name }}";
        driver_waveform_fall : "{{ header.waveform.name }}";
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
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise_capacitance }};
            fall_capacitance : {{ pin.fall_capacitance }};
            max_transition : {{ pin.max_transition }};
        }
{% endfor %}
        pin ("{{ cell.output.name }}") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "{{ cell.output.function }}";
{% if cell.output.three_state %}
            three_state : "{{ cell.output.three_state }}";
            capacitance : {{ cell.output.capacitance }};
            rise_capacitance : {{ cell.output.rise_capacitance }};
            fall_capacitance : {{ cell.output.fall_capacitance }};
{% endif %}
            max_transition : {{ cell.output.max_transition }};
            max_capacitance : {{ cell.output.max_capacitance }};
{% for timing in cell.output.timings %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.timing_sense }}";
                timing_type : "{{ timing.timing_type }}";
{% for table in timing.tables %}
{% if table.template == "scalar" %}
                {{ table.name }} ("scalar") {
                    values ("{{ table.zero }}");
                }
{% else %}
                {{ table.name }} ("{{ table.template }}") {
                    index_1 ("{{ table.slews }}");
                    index_2 ("{{ table.loads }}");
                    values ({% for row in table.rows %}"{{ row }}"{{ ", \\\n                        " if not loop.last }}{% endfor %});
                }
{% endif %}
{% endfor %}
            }
{% endfor %}
        }
    }
{% endfor %}
}
