// Yosys maps tests/cases/pipeline/ with yosys/map_pipeline.tcl

mod common;

use common::*;
use std::path::{Path, PathBuf};
use std::process::Command;

fn committed_lib() -> PathBuf {
    root().join("lib/eptick_tt_025C_1v80.lib")
}

fn pipeline() -> String {
    std::fs::read_to_string(root().join("tests/cases/pipeline/pipeline.sv")).unwrap()
}

fn map(lib: Option<&Path>, design: Option<&Path>) -> (bool, String) {
    let mut command = Command::new("yosys");
    command.arg("-q").arg("-c").arg(root().join("yosys/map_pipeline.tcl"));
    match lib {
        Some(path) => command.env("EPTICK_LIB", path),
        None => command.env_remove("EPTICK_LIB"),
    };
    match design {
        Some(path) => command.env("EPTICK_DESIGN", path),
        None => command.env_remove("EPTICK_DESIGN"),
    };
    run(&mut command)
}

/// Writes `text` as pipeline.sv in `folder`, since the script takes the top module's name from
/// the file's.
fn variant(folder: &Path, text: &str) -> PathBuf {
    let path = folder.join("pipeline.sv");
    std::fs::write(&path, text).unwrap();
    path
}

fn replaced(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "{from:?} not in the text");
    text.replacen(from, to, 1)
}

fn row(output: &str, cell: &str) -> Vec<String> {
    let line = output.lines().find(|line| line.starts_with(cell)).unwrap_or_else(|| panic!("no row for {cell} in:\n{output}"));
    line.split_whitespace().map(String::from).collect()
}

#[test]
fn the_pipeline_maps_onto_the_committed_library() {
    let (passed, output) = map(Some(&committed_lib()), None);
    assert!(passed, "{output}");
    assert_eq!(row(&output, "sky130_fd_sc_hd__dfxtp_1"), ["sky130_fd_sc_hd__dfxtp_1", "18", "flip-flop"], "{output}");
    assert_eq!(row(&output, "sky130_fd_sc_hd__dlxtp_1"), ["sky130_fd_sc_hd__dlxtp_1", "12", "latch"], "{output}");
    assert_eq!(row(&output, "sky130_fd_sc_hd__nand2_1")[2], "logic", "{output}");
    assert!(output.contains("pipeline.sv maps onto") && output.contains(": 18 flip-flops, 12 latches,"), "{output}");
    assert!(!output.contains("Warning") && !output.contains("ERROR"), "{output}");

    // the total is the sum of the rows
    let lines: Vec<&str> = output.lines().collect();
    let header = lines.iter().position(|line| line.starts_with("cell ")).unwrap();
    let total = lines.iter().position(|line| line.starts_with("total ")).unwrap();
    let sum: usize = lines[header + 1..total].iter().map(|line| line.split_whitespace().nth(1).unwrap().parse::<usize>().unwrap()).sum();
    assert_eq!(row(&output, "total")[1], sum.to_string(), "{output}");
}

#[test]
fn counts_one_either_side_of_the_attributes_fail() {
    let folder = scratch("map-counts");
    let text = pipeline();
    let attributes = "(* flip_flops = 18, latches = 12 *)";
    for (to, says) in [
        ("(* flip_flops = 17, latches = 12 *)", "18 flip-flops where pipeline asks for 17"),
        ("(* flip_flops = 19, latches = 12 *)", "18 flip-flops where pipeline asks for 19"),
        ("(* flip_flops = 18, latches = 11 *)", "12 latches where pipeline asks for 11"),
        ("(* flip_flops = 18, latches = 13 *)", "12 latches where pipeline asks for 13"),
    ] {
        let design = variant(&folder, &replaced(&text, attributes, to));
        let (passed, output) = map(Some(&committed_lib()), Some(&design));
        assert!(!passed, "{to} passed:\n{output}");
        assert!(output.contains(says), "{says:?} not in:\n{output}");
    }
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_flip_flop_turned_latch_fails_and_so_does_the_reverse() {
    let folder = scratch("map-kinds");
    let text = pipeline();

    // the register pipeline written as latches open while clk is high
    let design = variant(&folder, &replaced(&text, "always_ff @(posedge clk) begin", "always_latch if (clk) begin"));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("0 flip-flops where pipeline asks for 18"), "{output}");
    assert!(output.contains("30 latches where pipeline asks for 12"), "{output}");

    // the last phase-1 latches written as flip-flops on phi1
    let design = variant(&folder, &replaced(&text, "always_latch\n        if (phi1)\n            mixed", "always_ff @(posedge phi1)\n            mixed"));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("22 flip-flops where pipeline asks for 18"), "{output}");
    assert!(output.contains("8 latches where pipeline asks for 12"), "{output}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_reset_flip_flop_the_library_lacks_fails() {
    let design = root().join("tests/cases/pipeline/nokit_reset.sv");
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("$_DFF_PN0_") && output.contains("cannot be legalized"), "{output}");
}

#[test]
fn a_missing_or_garbled_library_fails() {
    let folder = scratch("map-lib");
    let (passed, output) = map(Some(&folder.join("nokit.lib")), None);
    assert!(!passed && output.contains("map_pipeline: no readable file") && output.contains("nokit.lib"), "{output}");

    let (passed, output) = map(None, None);
    assert!(!passed && output.contains("map_pipeline: EPTICK_LIB is not set"), "{output}");

    let text = std::fs::read_to_string(committed_lib()).unwrap();
    let lib = folder.join("garbled.lib");
    std::fs::write(&lib, &text[..text.len() / 2]).unwrap();
    let (passed, output) = map(Some(&lib), None);
    assert!(!passed && output.contains("ERROR"), "{output}");

    // without its latch, the latches cannot be mapped
    let start = text.find("    cell (\"sky130_fd_sc_hd__dlxtp_1\")").unwrap();
    let latch = group_at(&text, start);
    std::fs::write(&lib, text.replacen(latch, "", 1)).unwrap();
    let (passed, output) = map(Some(&lib), None);
    assert!(!passed, "{output}");
    assert!(output.contains("$_DLATCH_P_") && output.contains("cannot be legalized"), "{output}");

    // cells are matched by function, so a NAND cell written as an AND maps nothing
    std::fs::write(&lib, replaced(&text, "function : \"(!A) | (!B)\";", "function : \"(A) & (B)\";")).unwrap();
    let (passed, output) = map(Some(&lib), None);
    assert!(!passed, "{output}");
    assert!(output.contains("59 of gate_nand: no cell of") && output.contains("has that function"), "{output}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_missing_or_garbled_design_fails() {
    let folder = scratch("map-design");
    let (passed, output) = map(Some(&committed_lib()), Some(&folder.join("nokit.sv")));
    assert!(!passed && output.contains("map_pipeline: no readable file"), "{output}");

    let text = pipeline();
    let attributes = "(* flip_flops = 18, latches = 12 *)";
    for (to, says) in [
        ("(* flip_flops = 18 *)", "has no latches attribute"),
        ("(* flip_flops = 18, latches = \"12\" *)", "latches is not a whole number"),
        ("(* flip_flops = -18, latches = 12 *)", "flip_flops is not a whole number"),
        ("(* flip_flops, latches = 12 *)", "flip_flops is not a whole number"),
    ] {
        let design = variant(&folder, &replaced(&text, attributes, to));
        let (passed, output) = map(Some(&committed_lib()), Some(&design));
        assert!(!passed, "{to} passed:\n{output}");
        assert!(output.contains(says), "{says:?} not in:\n{output}");
    }

    let design = variant(&folder, &replaced(&text, "a_q <= a;", "a_q <= a"));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("error: expected ';'") && output.contains("Yosys cannot read module pipeline from"), "{output}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_warning_fails() {
    let folder = scratch("map-warning");
    let text = pipeline();

    // two drivers on one net: a Yosys warning, with the counts still right
    let spare = replaced(&text, "output logic [3:0] mixed", "output logic [3:0] mixed,\n    output wire        spare");
    let design = variant(&folder, &replaced(&spare, "\nendmodule", "\n    assign spare = total[0];\n    assign spare = mixed[0];\n\nendmodule"));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("ERROR: multiple conflicting drivers for pipeline.\\spare"), "{output}");

    // a port connection that truncates: a warning of the frontend
    let inner = "\nmodule inner (input logic [1:0] x, output logic y);\n    assign y = ^x;\nendmodule\n";
    let design = variant(&folder, &format!("{}{inner}", replaced(&spare, "\nendmodule", "\n    inner narrow (.x(a), .y(spare));\n\nendmodule")));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("[-Wport-width-trunc]"), "{output}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_cell_left_unmapped_or_missing_from_the_library_fails() {
    let folder = scratch("map-cells");
    let text = pipeline();
    let spare = replaced(&text, "output logic [3:0] mixed", "output logic [3:0] mixed,\n    output wire        spare");

    // no library cell drives high impedance
    let design = variant(&folder, &replaced(&spare, "\nendmodule", "\n    assign spare = phi2 ? total[0] : 1'bz;\n\nendmodule"));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert_eq!(row(&output, "$_TBUF_"), ["$_TBUF_", "1", "Yosys", "internal"], "{output}");
    assert!(output.contains("1 of $_TBUF_, a Yosys internal cell left unmapped"), "{output}");

    // a cell of the design's own
    let cell = "\n(* blackbox *)\nmodule nokit_cell (input logic A, output logic Y);\nendmodule\n";
    let design = variant(&folder, &format!("{}{cell}", replaced(&spare, "\nendmodule", "\n    nokit_cell stage (.A(a[0]), .Y(spare));\n\nendmodule")));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("1 of nokit_cell, a cell that") && output.contains("lacks"), "{output}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_kit_cell_with_pins_of_its_own_fails() {
    let folder = scratch("map-pins");
    let text = pipeline();
    let spare = replaced(&text, "output logic [3:0] mixed", "output logic [3:0] mixed,\n    output logic       spare");
    let inverter = "\n(* blackbox *)\nmodule sky130_fd_sc_hd__inv_1 (input logic A, output logic Z);\nendmodule\n";
    let design = variant(&folder, &format!("{}{inverter}", replaced(&spare, "\nendmodule", "\n    sky130_fd_sc_hd__inv_1 stage (.A(a[0]), .Z(spare));\n\nendmodule")));
    let (passed, output) = map(Some(&committed_lib()), Some(&design));
    assert!(!passed, "{output}");
    assert!(output.contains("does not have a port named 'Z'"), "{output}");
    std::fs::remove_dir_all(&folder).ok();
}
