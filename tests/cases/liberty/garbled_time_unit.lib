library ("garbled_time_unit") {
    time_unit : "1 fortnight";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
}
