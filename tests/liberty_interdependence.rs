// Interdependent setup and hold library on a synthetic flip-flop

mod common;

use common::*;
use eptick::liberty::interdependence::{write_interdependent_library, InterdependentPoint};
use eptick::model::Table;
use std::process::Command;

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";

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
    let folder = scratch("interdependence-clean");
    let lib = folder.join("eptick_interdependent.lib");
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
fn opensta_checks_setup_and_hold_at_the_flop() {
    let folder = scratch("interdependence-checks");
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
