library ("ps_units") {
    /* a picosecond, femtofarad library */
    time_unit : "1ps";
    voltage_unit : "1mV";
    capacitive_load_unit (1, "ff");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1800;
    operating_conditions ("typical") {
        process : 1;
        voltage : 1800;
        temperature : 25;
    }
    lu_table_template ("delay_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("pulse_2") {
        variable_1 : related_pin_transition;
        index_1 ("10, 200");
    }
    cell ("decoy") {
        // braces in strings and comments do not count: { "}"
        pin ("A") {
            function : "}{";
            /* } */
            timing () {
                related_pin : "B";
                values ("1, 2", \
                        "3, 4");
            }
        }
    }
    cell ("ps_dff") {
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_2_2") {
                    index_1 ("10, 100");
                    index_2 ("0.5, 5");
                    values ("20, 30", \
                            "40, 50");
                }
                rise_transition ("delay_2_2") {
                    values ("5, 6", "7, 8");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_2") {
                    values ("150, 300");
                }
                fall_constraint ("scalar") {
                    values ("120");
                }
            }
        }
    }
}
