// OpenSTA runs tcl/sdf_check.tcl on a hand-made SDF of ff_short

mod common;

use common::*;
use eptick::calc::path::PathDesc;
use eptick::calc::sdf::{write_offpath, write_sdc, write_sdf, write_verilog, CheckKind, Edge, IoPath, SdfDesign, SdfInstance, TimeScale, TimingCheck};
use eptick::liberty::parse;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Made-up delays and constraints of a plausible size, not measured: they exist only so the
/// script has an SDF to read. Rise and fall, min and max all differ, so a swap moves the
/// arrival.
fn ff_short_fixture(timescale: TimeScale) -> SdfDesign {
    let flop = |name: &str| {
        let check = |kind, data_edge, value| TimingCheck { kind, data: "D".into(), data_edge: Some(data_edge), clock: "CLK".into(), clock_edge: Edge::Posedge, value };
        SdfInstance {
            cell: "sky130_fd_sc_hd__dfxtp_1".into(),
            name: name.into(),
            iopaths: vec![IoPath { input: "CLK".into(), input_edge: Some(Edge::Posedge), output: "Q".into(), rise: (2.7134e-10, 2.7901e-10), fall: (2.92e-10, 3.01e-10) }],
            checks: vec![
                check(CheckKind::Setup, Edge::Posedge, 7.0e-11),
                check(CheckKind::Setup, Edge::Negedge, 1.1e-10),
                check(CheckKind::Hold, Edge::Posedge, -3.0e-11),
                check(CheckKind::Hold, Edge::Negedge, -5.0e-11),
            ],
        }
    };
    let inverter = SdfInstance {
        cell: "sky130_fd_sc_hd__inv_1".into(),
        name: "stage1_1".into(),
        iopaths: vec![IoPath { input: "A".into(), input_edge: None, output: "Y".into(), rise: (4.1e-11, 4.4e-11), fall: (2.6e-11, 2.8e-11) }],
        checks: vec![],
    };
    SdfDesign { design: "ff_short".into(), timescale, instances: vec![flop("launch"), inverter, flop("capture")] }
}

// Summed by hand from the fixture. Latest: CLK to Q fall 0.301 + inverter rise 0.044.
// Earliest: CLK to Q rise 0.27134 + inverter fall 0.026.
const LATEST: f64 = 0.345;
const EARLIEST: f64 = 0.29734;

struct Files {
    folder: PathBuf,
    lib: PathBuf,
    verilog: PathBuf,
    sdc: PathBuf,
    sdf: PathBuf,
    offpath: PathBuf,
}

fn files(test: &str) -> Files {
    let lib = root().join("lib/eptick_tt_025C_1v80.lib");
    let library = parse::read(&lib).unwrap();
    let timescale = TimeScale::from_liberty(library.simple("time_unit").unwrap()).unwrap();
    let path = PathDesc::load(&root().join("tests/cases/paths/ff_short.toml")).unwrap();

    let folder = scratch(&format!("sdf-{test}"));
    let files = Files {
        verilog: folder.join("ff_short.v"),
        sdc: folder.join("ff_short.sdc"),
        sdf: folder.join("ff_short.sdf"),
        offpath: folder.join("ff_short.offpath"),
        folder,
        lib,
    };
    std::fs::write(&files.offpath, write_offpath(&path, &library).unwrap()).unwrap();
    std::fs::write(&files.verilog, write_verilog(&path, &library).unwrap()).unwrap();
    std::fs::write(&files.sdc, write_sdc(&path, &timescale).unwrap()).unwrap();
    std::fs::write(&files.sdf, write_sdf(&ff_short_fixture(timescale)).unwrap()).unwrap();
    files
}

fn check(files: &Files, sdf: &Path, arrival: f64, earliest: Option<f64>) -> (bool, String) {
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tcl/sdf_check.tcl"))
        .env("EPTICK_LIB", &files.lib)
        .env("EPTICK_VERILOG", &files.verilog)
        .env("EPTICK_SDC", &files.sdc)
        .env("EPTICK_SDF", sdf)
        .env("EPTICK_OFFPATH", &files.offpath)
        .env("EPTICK_ARRIVAL", format!("{arrival:.6}"))
        .env_remove("EPTICK_ENDPOINT");
    match earliest {
        Some(time) => command.env("EPTICK_ARRIVAL_MIN", format!("{time:.6}")),
        None => command.env_remove("EPTICK_ARRIVAL_MIN"),
    };
    run(&mut command)
}

#[test]
fn the_fixture_times_to_its_hand_sum() {
    let files = files("pass");
    let (passed, output) = check(&files, &files.sdf, LATEST, Some(EARLIEST));
    assert!(passed, "{output}");
    assert!(output.contains("max arrival at capture/D rise: 0.345000 ns from launch/Q"), "{output}");
    assert!(output.contains("max arrival at capture/D fall: 0.307010 ns"), "{output}");
    assert!(output.contains("min arrival at capture/D fall: 0.297340 ns"), "{output}");
    assert!(!output.contains("Warning"), "{output}");
    std::fs::remove_dir_all(&files.folder).ok();
}

#[test]
fn an_arrival_just_past_one_ps_fails_either_side() {
    let files = files("limit");
    for (arrival, earliest, passes) in [
        (LATEST + 0.0009, EARLIEST, true),
        (LATEST - 0.0009, EARLIEST, true),
        (LATEST + 0.0011, EARLIEST, false),
        (LATEST - 0.0011, EARLIEST, false),
        (LATEST + 0.002, EARLIEST, false),
        (LATEST - 0.002, EARLIEST, false),
        (LATEST, EARLIEST + 0.0011, false),
        (LATEST, EARLIEST - 0.0011, false),
        // the two analyses swapped
        (EARLIEST, LATEST, false),
    ] {
        let (passed, output) = check(&files, &files.sdf, arrival, Some(earliest));
        assert_eq!(passed, passes, "expected {arrival} and {earliest}:\n{output}");
        if !passes {
            assert!(output.contains("more than 0.001 ns"), "{output}");
        }
    }
    std::fs::remove_dir_all(&files.folder).ok();
}

#[test]
fn a_garbled_or_partial_sdf_fails() {
    let files = files("garbled");
    let text = std::fs::read_to_string(&files.sdf).unwrap();
    let garbled = files.folder.join("garbled.sdf");
    for (from, to, says) in [
        ("(IOPATH A Y (0.041000::0.044000)", "(IOPATH A Y (0.041000::0.04x4000)", "syntax error"),
        ("(INSTANCE stage1_1)", "(INSTANCE stage9_1)", "instance stage9_1 not found"),
        ("(IOPATH A Y", "(IOPATH B Y", "port B not found"),
        ("(DESIGN \"ff_short\")", "(DESIGN \"ff_long\")", "does not name design ff_short"),
    ] {
        assert!(text.contains(from), "{from} not in the fixture");
        std::fs::write(&garbled, text.replacen(from, to, 1)).unwrap();
        let (passed, output) = check(&files, &garbled, LATEST, None);
        assert!(!passed, "{from} -> {to} passed:\n{output}");
        assert!(output.contains(says), "{says:?} not in:\n{output}");
    }

    // the inverter left out: OpenSTA would take its delay from the Liberty
    let start = text.find("  (CELL\n    (CELLTYPE \"sky130_fd_sc_hd__inv_1\")").unwrap();
    let end = start + text[start..].find("\n  (CELL").unwrap() + 1;
    std::fs::write(&garbled, format!("{}{}", &text[..start], &text[end..])).unwrap();
    let (passed, output) = check(&files, &garbled, LATEST, None);
    assert!(!passed, "{output}");
    assert!(output.contains("unannotated delay arc stage1_1/A -> stage1_1/Y is on the path"), "{output}");

    // the launching flop's D check is off the path and may go unannotated; the capturing
    // one's may not, until the list names it; a garbled off-path line fails
    let setup = "      (SETUP (negedge D) (posedge CLK) (0.110000::0.110000))\n";
    let without = text.replacen(setup, "", 1);
    std::fs::write(&garbled, &without).unwrap();
    let (passed, output) = check(&files, &garbled, LATEST, None);
    assert!(passed, "{output}");
    let without = without.replacen(setup, "", 1);
    std::fs::write(&garbled, &without).unwrap();
    let (passed, output) = check(&files, &garbled, LATEST, None);
    assert!(!passed && output.contains("unannotated setup arc capture/CLK -> capture/D is on the path"), "{output}");
    let listed = std::fs::read_to_string(&files.offpath).unwrap();
    std::fs::write(&files.offpath, format!("{listed}setup capture/CLK -> capture/D\n")).unwrap();
    let (passed, output) = check(&files, &garbled, LATEST, None);
    assert!(passed, "{output}");
    std::fs::write(&files.offpath, format!("{listed}setup capture/CLK capture/D\n")).unwrap();
    let (passed, output) = check(&files, &files.sdf, LATEST, None);
    assert!(!passed && output.contains("is not an arc"), "{output}");
    std::fs::remove_dir_all(&files.folder).ok();
}

#[test]
fn a_missing_file_or_arrival_fails() {
    let files = files("missing");
    let (passed, output) = check(&files, &files.folder.join("nokit.sdf"), LATEST, None);
    assert!(!passed && output.contains("EPTICK_SDF: no readable file"), "{output}");

    let (passed, output) = run(Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tcl/sdf_check.tcl"))
        .env("EPTICK_LIB", &files.lib)
        .env("EPTICK_VERILOG", &files.verilog)
        .env("EPTICK_SDC", &files.sdc)
        .env("EPTICK_SDF", &files.sdf)
        .env("EPTICK_OFFPATH", &files.offpath)
        .env("EPTICK_ARRIVAL", "0.345 ns"));
    assert!(!passed && output.contains("is not a number of ns"), "{output}");

    let (passed, output) = run(Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tcl/sdf_check.tcl"))
        .env("EPTICK_LIB", &files.lib)
        .env("EPTICK_VERILOG", &files.verilog)
        .env("EPTICK_SDC", &files.sdc)
        .env("EPTICK_SDF", &files.sdf)
        .env("EPTICK_OFFPATH", &files.offpath)
        .env_remove("EPTICK_ARRIVAL"));
    assert!(!passed && output.contains("EPTICK_ARRIVAL is not set"), "{output}");
    std::fs::remove_dir_all(&files.folder).ok();
}

#[test]
fn a_warning_from_the_clocks_fails() {
    // an SDC in picoseconds against the library's nanoseconds
    let files = files("units");
    let text = std::fs::read_to_string(&files.sdc).unwrap();
    std::fs::write(&files.sdc, text.replace("set_units -time 1ns", "set_units -time 1ps")).unwrap();
    let (passed, output) = check(&files, &files.sdf, LATEST, None);
    assert!(!passed, "{output}");
    assert!(output.contains("does not match library scale") && output.contains("warnings or errors from OpenSTA"), "{output}");
    std::fs::remove_dir_all(&files.folder).ok();
}
