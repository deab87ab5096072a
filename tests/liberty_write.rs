// Liberty writer on a synthetic inverter and flip-flop

mod common;

use common::*;
use eptick::cell::CellDesc;
use eptick::liberty::write::write_library;
use eptick::model::{CellModel, PinCapacitance};

fn inverter() -> (CellDesc, CellModel) {
    let desc: CellDesc = toml::from_str(
        r#"
        name = "sky130_fd_sc_hd__inv_1"
        kind = "combinational"
        pins = [
            { name = "A", direction = "input" },
            { name = "Y", direction = "output", function = "(!A)" },
        ]
        [[arcs]]
        related_pin = "A"
        pin = "Y"
        timing_type = "combinational"
        timing_sense = "negative_unate"
        tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        "#,
    )
    .expect("inverter description");
    desc.check().expect("inverter description is sound");

    let model = CellModel {
        name: desc.name.clone(),
        area: 3.75,
        capacitances: vec![PinCapacitance { pin: "A".into(), rise: 2.3e-15, fall: 2.1e-15 }],
        arcs: vec![arc("A", "Y", "combinational", Some("negative_unate"), delay_tables(2e-11))],
        constraints: Vec::new(),
        excluded: Vec::new(),
        contours: Vec::new(),
        resolution: Vec::new(),
    };
    (desc, model)
}

fn library() -> String {
    write_library("eptick_tt_025C_1v80", &conditions(), &[inverter(), flip_flop()]).expect("library")
}

fn numbers(list: &str) -> Vec<f64> {
    list.split(',').map(|n| n.trim().parse().unwrap_or_else(|_| panic!("{n} is not a number"))).collect()
}

/// The rows of the values attribute in a table's text.
fn value_rows(table: &str) -> Vec<Vec<f64>> {
    table
        .lines()
        .map(str::trim_start)
        .filter(|l| l.starts_with("values(") || l.starts_with('"'))
        .map(|l| numbers(l.split('"').nth(1).expect("quoted row")))
        .collect()
}

/// Counts from the first index_1 and index_2 lines in `text`.
fn index_counts(text: &str) -> (usize, usize) {
    let count = |which: &str| {
        let line = text.lines().find(|l| l.trim_start().starts_with(which)).expect("index line");
        let list = line.split('"').nth(1).expect("quoted index");
        numbers(list).len()
    };
    (count("index_1("), count("index_2("))
}

// tests

#[test]
fn units_are_converted() {
    let text = library();

    assert!(text.contains("time_unit : \"1ns\";"));
    assert!(text.contains("capacitive_load_unit(1.0, \"pf\");"));
    assert!(text.contains("default_max_transition : 1.5;"));
    assert!(text.contains("voltage_map(\"VPWR\", 1.8);"));
    assert!(text.contains("voltage_map(\"VNB\", 0.0);"));

    let inverter = group(&text, "cell (\"sky130_fd_sc_hd__inv_1\")");
    let rise = group(inverter, "cell_rise (");
    assert!(rise.contains("index_1(\"0.01, 0.1, 1.0\");"), "{rise}");
    assert!(rise.contains("index_2(\"0.0005, 0.002, 0.008\");"), "{rise}");

    // 2e-11 + 0.3 * 1e-10 + 4e3 * 2e-15 seconds
    let rows = value_rows(rise);
    assert!((rows[1][1] - 0.058).abs() < 1e-9, "{rows:?}");

    let pin = group(inverter, "pin (\"A\")");
    assert!(pin.contains("capacitance : 0.0022;"), "{pin}");
    assert!(pin.contains("rise_capacitance : 0.0023;"), "{pin}");
    assert!(pin.contains("fall_capacitance : 0.0021;"), "{pin}");

    let waveform = group(&text, "normalized_driver_waveform (");
    assert!(waveform.contains("index_1(\"0.01, 0.1, 0.5, 1.5\");"), "{waveform}");
    assert!(waveform.contains("\"0.0, 1.25, 2.5\");"), "{waveform}");
}

#[test]
fn templates_match_index_sizes() {
    let text = library();

    for template in ["delay_3x3", "constraint_3x3"] {
        let head = format!("lu_table_template (\"{template}\")");
        assert_eq!(index_counts(group(&text, &head)), (3, 3), "{template}");
        assert_eq!(text.matches(&head).count(), 1, "{template} written once");
    }
    assert!(text.contains("variable_1 : \"related_pin_transition\";"));
    assert!(text.contains("variable_2 : \"constrained_pin_transition\";"));

    // every table's own index against the sizes its template names
    let tables = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];
    let mut checked = 0;
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        let head = line.trim();
        offset += line.len();
        if !tables.iter().any(|t| head.starts_with(&format!("{t} ("))) {
            continue;
        }
        let body = group(&text[offset - line.len()..], head);
        let template = head.split('"').nth(1).expect("template name");
        let (rows, columns) = template.rsplit('_').next().unwrap().split_once('x').expect("counts in name");
        let expected: (usize, usize) = (rows.parse().unwrap(), columns.parse().unwrap());
        assert_eq!(index_counts(body), expected, "{body}");

        let values = value_rows(body);
        assert_eq!(values.len(), expected.0, "{body}");
        assert!(values.iter().all(|row| row.len() == expected.1), "{body}");
        checked += 1;
    }
    assert_eq!(checked, 4 + 4 + 2 + 2);
}

#[test]
fn cells_follow_the_kit_layout() {
    let text = library();
    let flop = group(&text, "cell (\"sky130_fd_sc_hd__dfxtp_1\")");

    let ff = group(flop, "ff (\"IQ\",\"IQ_N\")");
    assert!(ff.contains("clocked_on : \"CLK\";") && ff.contains("next_state : \"D\";"), "{ff}");

    for (pin, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
        let pg = group(flop, &format!("pg_pin (\"{pin}\")"));
        assert!(pg.contains(&format!("pg_type : \"{kind}\";")), "{pg}");
        assert!(pg.contains(&format!("voltage_name : \"{pin}\";")), "{pg}");
    }

    let clock = group(flop, "pin (\"CLK\")");
    assert!(clock.contains("clock : true;"), "{clock}");
    assert!(!clock.contains("timing ()"), "{clock}");

    // constraints sit in the data pin, related to the clock
    let data = group(flop, "pin (\"D\")");
    assert_eq!(data.matches("timing ()").count(), 2, "{data}");
    assert!(data.contains("timing_type : \"setup_rising\";") && data.contains("timing_type : \"hold_rising\";"));
    assert!(data.contains("related_pin : \"CLK\";"));
    assert!(data.contains("rise_constraint (\"constraint_3x3\")"));
    assert!(!data.contains("timing_sense"));
    assert!(!data.contains("cell_rise"));

    let output = group(flop, "pin (\"Q\")");
    assert!(output.contains("function : \"IQ\";"));
    assert!(output.contains("timing_type : \"rising_edge\";"));
    assert!(output.contains("timing_sense : \"non_unate\";"));
    assert!(output.contains("cell_fall (\"delay_3x3\")"));
    assert!(!output.contains("capacitance"));
}

#[test]
fn output_is_deterministic() {
    assert_eq!(library(), library());
}

#[test]
fn opensta_and_yosys_read_it_clean() {
    let folder = scratch("clean");
    let lib = folder.join("eptick.lib");
    std::fs::write(&lib, library()).expect("write library");

    let (passed, output) = opensta(&lib);
    assert!(passed, "OpenSTA:\n{output}");
    assert!(!output.contains("Warning"), "OpenSTA:\n{output}");

    let (passed, output) = yosys(&lib, "");
    assert!(passed, "Yosys:\n{output}");
    assert!(output.trim().is_empty(), "Yosys:\n{output}");

    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn read_checks_fail_on_a_warning() {
    let folder = scratch("warning");
    let lib = folder.join("eptick.lib");

    // a template OpenSTA cannot find is a warning, not an error
    let text = library().replacen("cell_rise (\"delay_3x3\")", "cell_rise (\"delay_9x9\")", 1);
    std::fs::write(&lib, text).expect("write library");
    let (passed, output) = opensta(&lib);
    assert!(!passed, "OpenSTA passed:\n{output}");
    assert!(output.contains("Warning"), "OpenSTA:\n{output}");

    // Yosys reads that file without complaint, so a warning is forced on its closing message
    let (passed, output) = yosys(&lib, "logger -warn Imported; ");
    assert!(!passed, "Yosys passed:\n{output}");

    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn wrong_row_count_fails() {
    let (desc, mut model) = inverter();
    model.arcs[0].tables[0].values.pop();

    let error = write_library("bad", &conditions(), &[(desc, model)]).expect_err("two rows for three slews");
    let message = format!("{error:#}");
    assert!(message.contains("2 rows of values for 3 index_1 points"), "{message}");
    assert!(message.contains("sky130_fd_sc_hd__inv_1"), "{message}");
}

#[test]
fn short_row_fails() {
    let (desc, mut model) = flip_flop();
    model.arcs[1].tables[1].values[2].pop();

    let error = write_library("bad", &conditions(), &[(desc, model)]).expect_err("short row");
    let message = format!("{error:#}");
    assert!(message.contains("row 2 has 2 values for 3 index_2 points"), "{message}");
    assert!(message.contains("setup_rising"), "{message}");
}

#[test]
fn unknown_pin_fails() {
    let (desc, mut model) = flip_flop();
    model.arcs[0].pin = "Q_N".into();

    let error = write_library("bad", &conditions(), &[(desc, model)]).expect_err("pin Q_N");
    let message = format!("{error:#}");
    assert!(message.contains("pin Q_N is not in the description"), "{message}");

    let (desc, mut model) = inverter();
    model.capacitances[0].pin = "B".into();
    let error = write_library("bad", &conditions(), &[(desc, model)]).expect_err("pin B");
    assert!(format!("{error:#}").contains("pin B, which the description lacks"));
}

#[test]
fn a_cell_short_of_an_arc_is_refused() {
    // the flip-flop without its setup and hold
    let (desc, mut model) = flip_flop();
    model.arcs.retain(|arc| arc.timing_type == "rising_edge");
    let error = write_library("partial", &conditions(), &[(desc, model)]).expect_err("a flip-flop without constraints");
    let message = format!("{error:#}");
    assert!(message.contains("sky130_fd_sc_hd__dfxtp_1") && message.contains("setup_rising arc CLK to D"), "{message}");

    // the inverter with its function and no timing group, beside a whole flip-flop
    let (desc, mut model) = inverter();
    model.arcs.clear();
    let error = write_library("partial", &conditions(), &[flip_flop(), (desc, model)]).expect_err("an inverter without arcs");
    let message = format!("{error:#}");
    assert!(message.contains("sky130_fd_sc_hd__inv_1") && message.contains("no timing arc"), "{message}");

    // with every arc, both are written
    let text = write_library("whole", &conditions(), &[inverter(), flip_flop()]).expect("library");
    assert!(text.contains("cell (\"sky130_fd_sc_hd__inv_1\")") && text.contains("timing_type : \"setup_rising\";"));
}

/// The flip-flop with its clock's minimum pulse widths, one table over the clock slew each.
fn flip_flop_with_pulse_widths() -> (CellDesc, CellModel) {
    let (mut desc, mut model) = flip_flop();
    desc.arcs.push(toml::from_str(r#"
        related_pin = "CLK"
        pin = "CLK"
        timing_type = "min_pulse_width"
        tables = ["rise_constraint", "fall_constraint"]
    "#).expect("pulse width arc"));
    desc.check().expect("flip-flop description is sound");
    let pulse = |name: &str, values: &[f64]| eptick::model::Table {
        name: name.into(),
        index_1: vec![1e-11, 6e-11, 5e-10],
        index_2: vec![],
        values: values.iter().map(|&v| vec![v]).collect(),
    };
    model.arcs.push(arc("CLK", "CLK", "min_pulse_width", None, vec![
        pulse("rise_constraint", &[9.9e-11, 1.003e-10, 8.34e-10]),
        pulse("fall_constraint", &[1.28e-10, 1.43e-10, 8.35e-10]),
    ]));
    (desc, model)
}

#[test]
fn pulse_widths_are_one_dimensional() {
    let text = write_library("eptick_tt_025C_1v80", &conditions(), &[flip_flop_with_pulse_widths()]).expect("library");
    let template = group(&text, "lu_table_template (\"pulse_width_3\")");
    assert!(template.contains("variable_1 : \"related_pin_transition\";"), "{template}");
    assert!(!template.contains("variable_2") && !template.contains("index_2"), "{template}");
    let timing = group(&text, "timing_type : \"min_pulse_width\"");
    let _ = timing;
    let rise = group(&text, "rise_constraint (\"pulse_width_3\")");
    assert_eq!(value_rows(rise), vec![vec![0.099, 0.1003, 0.834]]);
    assert!(rise.contains("index_1(\"0.01, 0.06, 0.5\");") && !rise.contains("index_2"), "{rise}");

    // OpenSTA and Yosys read it clean, and the calculator reads the widths back in seconds
    let folder = scratch("pulse");
    let lib = folder.join("eptick.lib");
    std::fs::write(&lib, &text).expect("write library");
    let (passed, output) = opensta(&lib);
    assert!(passed && !output.contains("Warning"), "OpenSTA:\n{output}");
    let (passed, output) = yosys(&lib, "");
    assert!(passed && output.trim().is_empty(), "Yosys:\n{output}");
    let library = eptick::calc::library::read_library(&lib).expect("read back");
    let cell = library.cell("sky130_fd_sc_hd__dfxtp_1").expect("the flip-flop");
    let widths = cell.arcs.iter().find(|a| a.timing_type == "min_pulse_width").expect("the pulse width arc");
    let fall = widths.table("fall_constraint").expect("the low pulse");
    assert!(fall.index_2.is_empty() && fall.values.len() == 3 && (fall.values[1][0] - 1.43e-10).abs() < 1e-18, "{fall:?}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_pulse_width_table_that_is_not_a_row_of_widths_fails() {
    for (row, says) in [(vec![1e-10, 2e-10], "one value a row"), (vec![0.0], "not a positive number")] {
        let (desc, mut model) = flip_flop_with_pulse_widths();
        model.arcs.last_mut().unwrap().tables[0].values[1] = row;
        let error = format!("{:#}", write_library("eptick_tt_025C_1v80", &conditions(), &[(desc, model)]).unwrap_err());
        assert!(error.contains(says), "{error}");
    }
    let (desc, mut model) = flip_flop_with_pulse_widths();
    model.arcs.last_mut().unwrap().tables[0].index_1.truncate(1);
    model.arcs.last_mut().unwrap().tables[0].values.truncate(1);
    let error = format!("{:#}", write_library("eptick_tt_025C_1v80", &conditions(), &[(desc, model)]).unwrap_err());
    assert!(error.contains("needs two index_1 points"), "{error}");
}
