use eptick::kit::{kit_paths, read_conditions, KitPaths};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
}

fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

fn kit() -> KitPaths {
    match kit_paths(&pdk_root(), "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80") {
        Ok(paths) => paths,
        Err(e) => panic!("this test reads the kit, set PDK_ROOT: {e:#}"),
    }
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * b.abs()
}

fn error_of(path: &Path) -> String {
    format!("{:#}", read_conditions(path).unwrap_err())
}

#[test]
fn kit_header_conditions() {
    let lib = kit().lib;
    let c = read_conditions(&lib).unwrap();
    assert_eq!(c.library, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(c.source, lib.display().to_string());

    // units
    let u = &c.units;
    assert_eq!((u.time_unit.as_str(), u.time_s), ("1ns", 1e-9));
    assert_eq!((u.voltage_unit.as_str(), u.voltage_v), ("1V", 1.0));
    assert_eq!((u.current_unit.as_str(), u.current_a), ("1mA", 1e-3));
    assert_eq!((u.leakage_power_unit.as_str(), u.leakage_power_w), ("1nW", 1e-9));
    assert_eq!((u.pulling_resistance_unit.as_str(), u.pulling_resistance_ohm), ("1kohm", 1e3));
    assert_eq!(u.capacitive_load_unit, (1.0, "pf".to_string()));
    assert_eq!(u.capacitance_f, 1e-12);

    // nominal corner
    assert_eq!(c.nom_voltage, 1.8);
    assert_eq!(c.nom_temperature, 25.0);
    assert_eq!(c.nom_process, 1.0);
    assert_eq!(c.operating_conditions, "tt_025C_1v80");

    // thresholds
    assert_eq!([c.input_threshold_pct_rise, c.input_threshold_pct_fall], [50.0, 50.0]);
    assert_eq!([c.output_threshold_pct_rise, c.output_threshold_pct_fall], [50.0, 50.0]);
    assert_eq!([c.slew_lower_threshold_pct_rise, c.slew_lower_threshold_pct_fall], [20.0, 20.0]);
    assert_eq!([c.slew_upper_threshold_pct_rise, c.slew_upper_threshold_pct_fall], [80.0, 80.0]);
    assert_eq!(c.slew_derate_from_library, 1.0);
    assert_eq!(c.default_max_transition, 1.5e-9);

    // driver waveform
    let w = &c.driver_waveform;
    assert_eq!(w.name, "ramp");
    assert_eq!(w.slews.len(), 8);
    assert!(near(w.slews[0], 0.01e-9) && near(w.slews[7], 1.5e-9));
    assert!(near(w.slews[5], 0.5e-9));
    assert_eq!(w.voltages, [0.0, 0.5, 1.0]);
    assert_eq!(w.times.len(), 8);
    assert_eq!(w.times[0][0], 0.0);
    assert!(near(w.times[0][1], 0.0083333333e-9));
    assert!(near(w.times[0][2], 0.016666667e-9));
    assert!(near(w.times[7][2], 2.5e-9));
}

#[test]
fn small_header_in_other_units() {
    let c = read_conditions(&case("small.lib")).unwrap();
    assert_eq!(c.library, "demo_lib");
    assert_eq!(c.units.time_s, 1e-12);
    assert_eq!(c.units.current_a, 1e-6);
    assert_eq!(c.units.leakage_power_w, 1e-12);
    assert_eq!(c.units.pulling_resistance_ohm, 1.0);
    assert_eq!(c.units.capacitive_load_unit, (1.0, "ff".to_string()));
    assert_eq!(c.units.capacitance_f, 1e-15);

    // default_operating_conditions picks one of the two groups
    assert_eq!(c.operating_conditions, "typ");
    assert_eq!(c.output_threshold_pct_rise, 60.0);
    assert_eq!(c.output_threshold_pct_fall, 40.0);
    assert_eq!(c.slew_derate_from_library, 0.5);
    assert!(near(c.default_max_transition, 1.5e-9));

    let w = &c.driver_waveform;
    assert!(near(w.slews[1], 100e-12));
    assert!(near(w.times[1][1], 166.666667e-12));
}

#[test]
fn missing_attribute_is_named() {
    let path = case("missing_nom_voltage.lib");
    let message = error_of(&path);
    assert!(message.contains("nom_voltage") && message.contains("missing"), "{message}");
    assert!(message.contains(&path.display().to_string()), "{message}");
}

#[test]
fn garbled_attribute_is_named() {
    let path = case("garbled_derate.lib");
    let message = error_of(&path);
    assert!(message.contains("slew_derate_from_library") && message.contains("`abc`"), "{message}");
    assert!(message.contains(&path.display().to_string()), "{message}");
}

#[test]
fn operating_voltage_must_agree() {
    let message = error_of(&case("voltage_mismatch.lib"));
    assert!(message.contains("typ") && message.contains("voltage 1.6") && message.contains("nom_voltage"), "{message}");
}

#[test]
fn kit_paths_of_the_kit() {
    let root = pdk_root();
    let paths = kit();
    let reference = root.join("sky130A/libs.ref/sky130_fd_sc_hd");
    assert_eq!(paths.lib, reference.join("lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
    assert_eq!(paths.lef, reference.join("lef/sky130_fd_sc_hd.lef"));
    assert_eq!(paths.spice, reference.join("spice/sky130_fd_sc_hd.spice"));
    assert_eq!(paths.models, root.join("sky130A/libs.tech/combined/sky130.lib.spice"));
}

#[test]
fn unknown_library_fails() {
    let message = format!("{:#}", kit_paths(&pdk_root(), "sky130A", "nokit", "tt_025C_1v80").unwrap_err());
    assert!(message.contains("no library nokit"), "{message}");

    let message = format!("{:#}", kit_paths(&pdk_root(), "sky130A", "sky130_fd_sc_hd", "tt_999C_9v99").unwrap_err());
    assert!(message.contains("tt_999C_9v99"), "{message}");
}
