// Fixtures shared by the Liberty writer tests

#![allow(dead_code)]

use eptick::cell::CellDesc;
use eptick::model::{ArcModel, CellModel, Conditions, DriverWaveform, PinCapacitance, Table, Units};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const SLEWS: [f64; 3] = [1e-11, 1e-10, 1e-9];
pub const LOADS: [f64; 3] = [5e-16, 2e-15, 8e-15];

pub fn conditions() -> Conditions {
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

/// A 3x3 table whose nine values all differ.
pub fn table(name: &str, index_1: &[f64], index_2: &[f64], base: f64, per_1: f64, per_2: f64) -> Table {
    let values = index_1.iter().map(|x| index_2.iter().map(|y| base + per_1 * x + per_2 * y).collect()).collect();
    Table { name: name.into(), index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

pub fn arc(related_pin: &str, pin: &str, timing_type: &str, sense: Option<&str>, tables: Vec<Table>) -> ArcModel {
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

pub fn delay_tables(base: f64) -> Vec<Table> {
    vec![
        table("cell_rise", &SLEWS, &LOADS, base, 0.3, 4e3),
        table("rise_transition", &SLEWS, &LOADS, base / 2.0, 0.1, 7e3),
        table("cell_fall", &SLEWS, &LOADS, base * 0.8, 0.25, 3e3),
        table("fall_transition", &SLEWS, &LOADS, base / 3.0, 0.08, 5e3),
    ]
}

pub fn constraint_tables(base: f64) -> Vec<Table> {
    vec![
        table("rise_constraint", &SLEWS, &SLEWS, base, -0.2, 0.4),
        table("fall_constraint", &SLEWS, &SLEWS, base * 1.3, -0.15, 0.35),
    ]
}

pub fn flip_flop() -> (CellDesc, CellModel) {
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
        resolution: Vec::new(),
    };
    (desc, model)
}

pub fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("eptick-{}-{test}", std::process::id()));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// The text of the group opened at `start`, up to its closing brace.
pub fn group_at(text: &str, start: usize) -> &str {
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

/// The text of the first group opened by `head`.
pub fn group<'a>(text: &'a str, head: &str) -> &'a str {
    let start = text.find(head).unwrap_or_else(|| panic!("no {head} in the library"));
    group_at(text, start)
}

// read checks

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

pub fn run(command: &mut Command) -> (bool, String) {
    let output = command.output().unwrap_or_else(|e| panic!("cannot start {command:?}: {e}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

pub fn opensta(lib: &Path) -> (bool, String) {
    run(Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root().join("tcl/read_lib.tcl"))
        .env("EPTICK_LIB", lib))
}

/// Yosys reads `lib` after running the commands in `before`, which is empty or ends in "; ".
pub fn yosys(lib: &Path, before: &str) -> (bool, String) {
    run(Command::new("yosys")
        .arg("-q")
        .arg("-s")
        .arg(root().join("yosys/read_lib.ys"))
        .arg("-p")
        .arg(format!("{before}read_liberty -lib {}", lib.display())))
}
