use std::path::PathBuf;

use ogsigma::liberty::read::{read_cell_tables, read_header, ReadError, Table};

fn kit_library() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").map_or_else(|| PathBuf::from("/opt/pdk"), PathBuf::from);
    let path = root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    assert!(path.is_file(), "kit library {} is missing", path.display());
    path
}

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn close(found: f64, expected: f64) -> bool {
    (found - expected).abs() <= 1e-9 * expected.abs().max(1e-30)
}

fn find<'t>(tables: &'t [Table], pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> &'t Table {
    let mut found = tables
        .iter()
        .filter(|table| table.pin == pin && table.related_pin == related_pin && table.timing_type == timing_type && table.kind == kind);
    let table = found.next().unwrap_or_else(|| panic!("no {kind} table for {related_pin} -> {pin} ({timing_type})"));
    assert!(found.next().is_none(), "two {kind} tables for {related_pin} -> {pin} ({timing_type})");
    table
}

fn shape(table: &Table) -> (usize, usize) {
    let columns = table.values[0].len();
    assert!(table.values.iter().all(|row| row.len() == columns));
    (table.values.len(), columns)
}

fn syntax_at(error: ReadError) -> (usize, usize) {
    match error {
        ReadError::Syntax { line, column, .. } => (line, column),
        other => panic!("expected a syntax error, got {other:?}"),
    }
}

#[test]
fn kit_header() {
    let header = read_header(&kit_library()).unwrap();
    assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.time_unit, 1e-9);
    assert_eq!(header.capacitance_unit, 1e-12);
    assert_eq!(header.voltage_unit, 1.0);
    assert_eq!((header.input_threshold_pct_rise, header.input_threshold_pct_fall), (50.0, 50.0));
    assert_eq!((header.output_threshold_pct_rise, header.output_threshold_pct_fall), (50.0, 50.0));
    assert_eq!((header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall), (20.0, 20.0));
    assert_eq!((header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall), (80.0, 80.0));
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!((header.nom_voltage, header.nom_temperature, header.nom_process), (1.8, 25.0, 1.0));

    assert_eq!(header.default_operating_conditions.as_deref(), Some("tt_025C_1v80"));
    assert_eq!(header.operating_conditions.len(), 1);
    let corner = &header.operating_conditions[0];
    assert_eq!((corner.name.as_str(), corner.voltage, corner.temperature, corner.process), ("tt_025C_1v80", 1.8, 25.0, 1.0));

    let waveform = header.driver_waveform.unwrap();
    assert_eq!(waveform.name.as_deref(), Some("ramp"));
    assert_eq!(waveform.transitions.len(), 8);
    assert_eq!(waveform.voltages, [0.0, 0.5, 1.0]);
    assert!(close(waveform.transitions[0], 0.01e-9));
    assert!(close(waveform.times[0][2], 0.016666667e-9));
    assert!(close(waveform.times[7][2], 2.5e-9));
}

#[test]
fn kit_dfrtp_2_tables() {
    let tables = read_cell_tables(&kit_library(), "sky130_fd_sc_hd__dfrtp_2").unwrap();

    // clock to output
    for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let table = find(&tables, "Q", "CLK", "rising_edge", kind);
        assert_eq!(shape(table), (7, 7));
        assert_eq!(table.template, "del_1_7_7");
        assert_eq!(table.variables, ["input_net_transition", "total_output_net_capacitance"]);
        assert_eq!(table.timing_sense.as_deref(), Some("non_unate"));
        assert!(close(table.index_1[0], 1e-11));
        assert!(close(table.index_2[0], 5e-16));
    }
    assert!(close(find(&tables, "Q", "CLK", "rising_edge", "cell_rise").values[0][0], 0.3026401e-9));

    // reset to output
    for kind in ["cell_fall", "fall_transition"] {
        let table = find(&tables, "Q", "RESET_B", "clear", kind);
        assert_eq!(shape(table), (7, 7));
        assert!(close(table.index_1[0], 1e-11));
        assert!(close(table.index_2[0], 5e-16));
    }
    assert!(!tables.iter().any(|table| table.related_pin == "RESET_B" && table.kind == "cell_rise"));

    // constraints
    for (pin, timing_type, kinds) in [
        ("D", "setup_rising", &["rise_constraint", "fall_constraint"][..]),
        ("D", "hold_rising", &["rise_constraint", "fall_constraint"]),
        ("RESET_B", "recovery_rising", &["rise_constraint"]),
        ("RESET_B", "removal_rising", &["rise_constraint"]),
    ] {
        for kind in kinds {
            let table = find(&tables, pin, "CLK", timing_type, kind);
            assert_eq!(shape(table), (3, 3));
            assert!(close(table.index_1[0], 1e-11));
            assert!(close(table.index_2[2], 1.5e-9));
        }
    }
    assert!(close(find(&tables, "D", "CLK", "setup_rising", "fall_constraint").values[1][0], -0.0047057e-9));

    let pulse = find(&tables, "CLK", "CLK", "min_pulse_width", "rise_constraint");
    assert_eq!(shape(pulse), (3, 1));
    assert!(pulse.index_2.is_empty());
}

#[test]
fn picosecond_library() {
    let path = case("ps_units.lib");
    let header = read_header(&path).unwrap();
    assert_eq!(header.time_unit, 1e-12);
    assert_eq!(header.capacitance_unit, 1e-15);
    assert_eq!(header.voltage_unit, 1e-3);
    assert_eq!(header.slew_derate_from_library, 0.5);
    assert!(header.driver_waveform.is_none());

    let tables = read_cell_tables(&path, "ps_dff").unwrap();
    assert_eq!(tables.len(), 4);

    let delay = find(&tables, "Q", "CLK", "rising_edge", "cell_rise");
    assert!(close(delay.index_1[1], 100e-12));
    assert!(close(delay.index_2[1], 5e-15));
    assert!(close(delay.values[1][0], 40e-12));

    let transition = find(&tables, "Q", "CLK", "rising_edge", "rise_transition");
    assert!(close(transition.index_1[1], 2e-12));
    assert!(close(transition.index_2[1], 2e-15));
    assert!(close(transition.values[1][1], 8e-12));

    let pulse = find(&tables, "CLK", "CLK", "min_pulse_width", "rise_constraint");
    assert!(close(pulse.index_1[1], 200e-12));
    assert_eq!(pulse.values.len(), 2);
    assert!(close(pulse.values[1][0], 300e-12));

    let scalar = find(&tables, "CLK", "CLK", "min_pulse_width", "fall_constraint");
    assert!(scalar.variables.is_empty() && scalar.index_1.is_empty());
    assert!(close(scalar.values[0][0], 120e-12));
}

#[test]
fn garbled_values_point_at_the_value() {
    assert_eq!(syntax_at(read_header(&case("garbled_time_unit.lib")).unwrap_err()), (2, 17));
    assert_eq!(syntax_at(read_header(&case("garbled_threshold.lib")).unwrap_err()), (8, 34));
}

#[test]
fn missing_file() {
    assert!(matches!(read_header(&case("nokit.lib")), Err(ReadError::Io { .. })));
}

#[test]
fn missing_threshold() {
    match read_header(&case("missing_threshold.lib")) {
        Err(ReadError::Missing { what, .. }) => assert_eq!(what, "slew_upper_threshold_pct_fall"),
        other => panic!("expected a missing attribute, got {other:?}"),
    }
}

#[test]
fn unterminated_group() {
    let path = case("unterminated.lib");
    assert_eq!(syntax_at(read_header(&path).unwrap_err()), (16, 5));
    assert_eq!(syntax_at(read_cell_tables(&path, "open").unwrap_err()), (16, 5));
}

#[test]
fn absent_cell() {
    assert!(matches!(read_cell_tables(&kit_library(), "nokit"), Err(ReadError::NoCell { .. })));
}
