// Interdependent setup and hold library on a synthetic flip-flop

use eptick::cell::CellDesc;
use eptick::liberty::interdependence::{write_interdependent_library, InterdependentPoint};
use eptick::model::{ArcModel, CellModel, Conditions, DriverWaveform, PinCapacitance, Table, Units};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const SLEWS: [f64; 3] = [1e-11, 1e-10, 1e-9];
const LOADS: [f64; 3] = [5e-16, 2e-15, 8e-15];
const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";

fn conditions() -> Conditions {
    // straight ramp, the 20-80 slew spanning 0.6 of the swing
    let slews = vec![1e-11, 1e-10, 5e-10, 1.5e-9];
    let voltages = vec![0.0, 0.5, 1.0];
    let times = slews.iter().map(|s| voltages.iter().map(|v| v * s / 0.6).collect()).collect();

    Conditions {
        library: "sky130_fd_sc_hd__tt_025C_1v80".into(),
        source: "hand-built for the writer tests".into(),
        units: Units {
            time_unit: "1ns".into(),
            time_s: 1e-9,
            voltage_unit: "1V".into(),
            voltage_v: 1.0,
            current_unit: "1mA".into(),
            current_a: 1e-3,
            leakage_power_unit: "1nW".into(),
            leakage_power_w: 1e-9,
            pulling_resistance_unit: "1kohm".into(),
            pulling_resistance_ohm: 1e3,
            capacitive_load_unit: (1.0, "pf".into()),
            capacitance_f: 1e-12,
        },
        nom_voltage: 1.8,
        nom_temperature: 25.0,
        nom_process: 1.0,
        operating_conditions: "tt_025C_1v80".into(),
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        driver_waveform: DriverWaveform { name: "ramp".into(), slews, voltages, times },
        default_max_transition: 1.5e-9,
    }
}

fn table(name: &str, index_1: &[f64], index_2: &[f64], base: f64, per_1: f64, per_2: f64) -> Table {
    let values = index_1.iter().map(|x| index_2.iter().map(|y| base + per_1 * x + per_2 * y).collect()).collect();
    Table { name: name.into(), index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

fn arc(related_pin: &str, pin: &str, timing_type: &str, sense: Option<&str>, tables: Vec<Table>) -> ArcModel {
    ArcModel {
        related_pin: related_pin.into(),
        pin: pin.into(),
        timing_type: timing_type.into(),
        timing_sense: sense.map(String::from),
        tables,
        side_state: BTreeMap::new(),
        test_points: Vec::new(),
        contamination: None,
    }
}

fn delay_tables(base: f64) -> Vec<Table> {
    vec![
        table("cell_rise", &SLEWS, &LOADS, base, 0.3, 4e3),
        table("rise_transition", &SLEWS, &LOADS, base / 2.0, 0.1, 7e3),
        table("cell_fall", &SLEWS, &LOADS, base * 0.8, 0.25, 3e3),
        table("fall_transition", &SLEWS, &LOADS, base / 3.0, 0.08, 5e3),
    ]
}

fn constraint_tables(base: f64) -> Vec<Table> {
    vec![
        table("rise_constraint", &SLEWS, &SLEWS, base, -0.2, 0.4),
        table("fall_constraint", &SLEWS, &SLEWS, base * 1.3, -0.15, 0.35),
    ]
}

fn flip_flop() -> (CellDesc, CellModel) {
    let desc: CellDesc = toml::from_str(
        r#"
        name = "sky130_fd_sc_hd__dfxtp_1"
        kind = "flip_flop"
        pins = [
            { name = "CLK", direction = "input", clock = true },
            { name = "D", direction = "input" },
            { name = "Q", direction = "output", function = "IQ" },
        ]
        ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
        [[arcs]]
        related_pin = "CLK"
        pin = "Q"
        timing_type = "rising_edge"
        timing_sense = "non_unate"
        tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        [[arcs]]
        related_pin = "CLK"
        pin = "D"
        timing_type = "setup_rising"
        tables = ["rise_constraint", "fall_constraint"]
        pass = "captured"
        [[arcs]]
        related_pin = "CLK"
        pin = "D"
        timing_type = "hold_rising"
        tables = ["rise_constraint", "fall_constraint"]
        pass = "kept"
        "#,
    )
    .expect("flip-flop description");
    desc.check().expect("flip-flop description is sound");

    let model = CellModel {
        name: desc.name.clone(),
        area: 20.0,
        capacitances: vec![
            PinCapacitance { pin: "CLK".into(), rise: 1.9e-15, fall: 1.7e-15 },
            PinCapacitance { pin: "D".into(), rise: 1.65e-15, fall: 1.7e-15 },
        ],
        arcs: vec![
            arc("CLK", "Q", "rising_edge", Some("non_unate"), delay_tables(2.5e-10)),
            arc("CLK", "D", "setup_rising", None, constraint_tables(1.1e-10)),
            arc("CLK", "D", "hold_rising", None, constraint_tables(-4e-11)),
        ],
        constraints: Vec::new(),
        excluded: Vec::new(),
        contours: Vec::new(),
    };
    (desc, model)
}

/// A 1x2 table: one clock slew, two data slews.
fn contour_table(name: &str, first: f64) -> Table {
    Table {
        name: name.into(),
        index_1: vec![1e-10],
        index_2: vec![1e-11, 1e-10],
        values: vec![vec![first, first + 3e-12]],
    }
}

/// Setup grows and hold shrinks from id 1 to id 3; no two values of the set are equal.
fn point(id: u32) -> InterdependentPoint {
    let setup = 8e-11 + 2e-11 * id as f64;
    let hold = -2e-11 - 1.5e-11 * id as f64;
    InterdependentPoint {
        cell: FLOP.into(),
        related_pin: "CLK".into(),
        pin: "D".into(),
        timing_type_setup: "setup_rising".into(),
        timing_type_hold: "hold_rising".into(),
        id,
        rise: contour_table("rise_constraint", setup),
        fall: contour_table("fall_constraint", setup + 6e-12),
        rise_hold: contour_table("rise_constraint", hold),
        fall_hold: contour_table("fall_constraint", hold + 6e-12),
    }
}

fn points() -> Vec<InterdependentPoint> {
    (1..=3).map(point).collect()
}

fn library() -> String {
    write_interdependent_library("eptick_tt_025C_1v80_interdependent", &conditions(), &[flip_flop()], &points())
        .expect("library")
}

fn error(points: &[InterdependentPoint]) -> String {
    let error = write_interdependent_library("bad", &conditions(), &[flip_flop()], points).expect_err("a bad point");
    format!("{error:#}")
}

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("eptick-{}-interdependence-{test}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// The text of the group opened at `start`, up to its closing brace.
fn group_at(text: &str, start: usize) -> &str {
    let mut depth = 0;
    for (offset, c) in text[start..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return &text[start..start + offset + 1];
                }
            }
            _ => {}
        }
    }
    panic!("group at {start} is never closed");
}

fn group<'a>(text: &'a str, head: &str) -> &'a str {
    let start = text.find(head).unwrap_or_else(|| panic!("no {head} in the library"));
    group_at(text, start)
}

fn timing_groups(text: &str) -> Vec<&str> {
    text.match_indices("timing () {").map(|(start, _)| group_at(text, start)).collect()
}

/// The single row of values of a 1xN table.
fn values(table: &str) -> Vec<f64> {
    let line = table.lines().find(|l| l.trim_start().starts_with("values(")).expect("values line");
    let list = line.split('"').nth(1).expect("quoted row");
    list.split(',').map(|n| n.trim().parse().unwrap_or_else(|_| panic!("{n} is not a number"))).collect()
}

fn close(written: &[f64], seconds: &[f64]) -> bool {
    written.len() == seconds.len() && written.iter().zip(seconds).all(|(ns, s)| (ns - s * 1e9).abs() < 1e-9)
}

// read checks

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn run(command: &mut Command) -> (bool, String) {
    let output = command.output().unwrap_or_else(|e| panic!("cannot start {command:?}: {e}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn opensta(lib: &Path) -> (bool, String) {
    run(Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tcl/read_lib.tcl"))
        .env("EPTICK_LIB", lib))
}

fn yosys(lib: &Path) -> (bool, String) {
    run(Command::new("yosys")
        .arg("-q")
        .arg("-s")
        .arg(root().join("yosys/read_lib.ys"))
        .arg("-p")
        .arg(format!("read_liberty -lib {}", lib.display())))
}

// tests

#[test]
fn three_setup_and_three_hold_groups_per_arc() {
    let text = library();
    let data = group(&text, "pin (\"D\")");
    let groups = timing_groups(data);
    assert_eq!(groups.len(), 6, "{data}");

    for (timing_type, count) in [("setup_rising", 3), ("hold_rising", 3)] {
        assert_eq!(data.matches(&format!("timing_type : \"{timing_type}\";")).count(), count, "{data}");
    }
    for id in 1..=3 {
        let tied: Vec<_> = groups.iter().filter(|g| g.contains(&format!("interdependence_id : {id};"))).collect();
        assert_eq!(tied.len(), 2, "id {id}: {data}");
        assert!(tied[0].contains("timing_type : \"setup_rising\";"), "{}", tied[0]);
        assert!(tied[1].contains("timing_type : \"hold_rising\";"), "{}", tied[1]);
        assert!(tied.iter().all(|g| g.contains("related_pin : \"CLK\";")));
    }

    // the independent tables of the main library are gone
    assert!(!text.contains("constraint_3x3"), "{data}");
    assert_eq!(group(&text, "lu_table_template (\"constraint_1x2\")").matches("index_2(\"1, 2\");").count(), 1);
}

#[test]
fn values_follow_their_points() {
    let text = library();
    let data = group(&text, "pin (\"D\")");

    for point in points() {
        let tied: Vec<_> = timing_groups(data)
            .into_iter()
            .filter(|g| g.contains(&format!("interdependence_id : {};", point.id)))
            .collect();
        let (setup, hold) = (tied[0], tied[1]);
        for (group, rise, fall) in [(setup, &point.rise, &point.fall), (hold, &point.rise_hold, &point.fall_hold)] {
            let written = values(self::group(group, "rise_constraint (\"constraint_1x2\")"));
            assert!(close(&written, &rise.values[0]), "id {}: {written:?}", point.id);
            let written = values(self::group(group, "fall_constraint (\"constraint_1x2\")"));
            assert!(close(&written, &fall.values[0]), "id {}: {written:?}", point.id);
        }
    }

    // 1e-10 s of setup at id 1, in nanoseconds
    let first = timing_groups(data).into_iter().find(|g| g.contains("interdependence_id : 1;")).expect("id 1");
    let rise = group(first, "rise_constraint (");
    assert!(rise.contains("index_1(\"0.1\");"), "{rise}");
    assert!(rise.contains("index_2(\"0.01, 0.1\");"), "{rise}");
    assert!(rise.contains("values(\"0.1, 0.103\");"), "{rise}");
}

#[test]
fn the_rest_of_the_cell_is_as_the_main_writer_has_it() {
    let text = library();
    assert!(text.contains("time_unit : \"1ns\";"));
    assert!(text.contains("voltage_map(\"VPWR\", 1.8);"));
    assert!(text.contains("normalized_driver_waveform (\"driver_waveform_template\")"));

    let flop = group(&text, &format!("cell (\"{FLOP}\")"));
    let ff = group(flop, "ff (\"IQ\",\"IQ_N\")");
    assert!(ff.contains("clocked_on : \"CLK\";") && ff.contains("next_state : \"D\";"), "{ff}");
    assert_eq!(flop.matches("pg_pin (").count(), 4, "{flop}");
    assert!(group(flop, "pin (\"CLK\")").contains("clock : true;"));
    assert!(group(flop, "pin (\"D\")").contains("rise_capacitance : 0.00165;"));

    let output = group(flop, "pin (\"Q\")");
    assert!(output.contains("timing_type : \"rising_edge\";"), "{output}");
    assert!(output.contains("cell_rise (\"delay_3x3\")"), "{output}");
    assert!(!output.contains("interdependence_id"), "{output}");
}

#[test]
fn opensta_and_yosys_read_it_clean() {
    let folder = scratch("clean");
    let lib = folder.join("eptick_interdependent.lib");
    std::fs::write(&lib, library()).expect("write library");

    let (passed, output) = opensta(&lib);
    assert!(passed, "OpenSTA:\n{output}");
    assert!(!output.contains("Warning"), "OpenSTA:\n{output}");

    let (passed, output) = yosys(&lib);
    assert!(passed, "Yosys:\n{output}");
    assert!(output.trim().is_empty(), "Yosys:\n{output}");

    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn opensta_checks_setup_and_hold_at_the_flop() {
    let folder = scratch("checks");
    let lib = folder.join("eptick_interdependent.lib");
    std::fs::write(&lib, library()).expect("write library");

    // one flop fed from a port, clocked at 1 GHz
    let netlist = folder.join("flop.v");
    let verilog = [
        "module top (clk, d, q);".to_string(),
        "  input clk, d;".to_string(),
        "  output q;".to_string(),
        format!("  {FLOP} r (.CLK(clk), .D(d), .Q(q));"),
        "endmodule".to_string(),
    ];
    std::fs::write(&netlist, verilog.join("\n") + "\n").expect("write netlist");

    let script = folder.join("checks.tcl");
    let commands = [
        format!("read_liberty {}", lib.display()),
        format!("read_verilog {}", netlist.display()),
        "link_design top".to_string(),
        "create_clock -name clk -period 1 [get_ports clk]".to_string(),
        "set_input_delay 0.2 -clock clk [get_ports d]".to_string(),
        "set_input_transition 0.1 [all_inputs]".to_string(),
        "report_checks -path_delay max -to r/D -digits 4".to_string(),
        "report_checks -path_delay min -to r/D -digits 4".to_string(),
    ];
    std::fs::write(&script, commands.join("\n") + "\n").expect("write script");

    let (passed, output) = run(Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script));
    assert!(passed, "OpenSTA:\n{output}");
    assert!(!output.contains("Warning"), "OpenSTA:\n{output}");

    // OpenSTA passes over interdependence_id and checks only the first setup and the first
    // hold group between two pins, so the falling D at 0.1 ns slews meets id 1's tables
    let line = |label: &str| output.lines().find(|l| l.contains(label)).map(str::trim).unwrap_or_default().to_string();
    assert!(line("library setup time").starts_with("-0.1090"), "OpenSTA:\n{output}");
    assert!(line("library hold time").starts_with("-0.0260"), "OpenSTA:\n{output}");

    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_missing_id_fails() {
    let mut points = points();
    points.retain(|p| p.id != 2);
    let message = error(&points);
    assert!(message.contains("interdependence_id 2 is missing"), "{message}");
    assert!(message.contains("setup_rising and hold_rising arcs CLK to D"), "{message}");
}

#[test]
fn a_repeated_id_fails() {
    let mut points = points();
    points[2].id = 1;
    let message = error(&points);
    assert!(message.contains("interdependence_id 1 is given twice"), "{message}");
    assert!(message.contains(FLOP), "{message}");
}

#[test]
fn an_id_out_of_range_fails() {
    let mut points = points();
    points[2].id = 4;
    assert!(error(&points).contains("interdependence_id 4 is not 1, 2 or 3"));
}

#[test]
fn a_table_unlike_its_index_fails() {
    let mut points = points();
    points[1].fall_hold.values[0].pop();
    let message = error(&points);
    assert!(message.contains("row 0 has 1 values for 2 index_2 points"), "{message}");
    assert!(message.contains("interdependence_id 2"), "{message}");
    assert!(message.contains("hold table fall_constraint"), "{message}");

    let mut points = self::points();
    points[0].rise.index_1.push(1e-9);
    let message = error(&points);
    assert!(message.contains("1 rows of values for 2 index_1 points"), "{message}");
}

#[test]
fn setup_and_hold_on_different_edges_fail() {
    let mut points = points();
    for point in &mut points {
        point.timing_type_hold = "hold_falling".into();
    }
    assert!(error(&points).contains("different clock edges"));
}

#[test]
fn an_arc_without_points_fails() {
    let message = error(&[]);
    assert!(message.contains("setup_rising arc CLK to D has no interdependent points"), "{message}");
}
