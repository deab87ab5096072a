use eptick::kit::{arc_shapes, kit_paths, kit_ranges, lef_area, KitPaths};
use eptick::model::ArcShape;
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
}

fn kit() -> KitPaths {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    match kit_paths(&root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80") {
        Ok(paths) => paths,
        Err(e) => panic!("this test reads the kit, set PDK_ROOT: {e:#}"),
    }
}

fn arc(related_pin: &str, pin: &str, timing_type: &str, timing_sense: Option<&str>, tables: &[&str]) -> ArcShape {
    ArcShape {
        related_pin: related_pin.into(),
        pin: pin.into(),
        timing_type: timing_type.into(),
        timing_sense: timing_sense.map(str::to_string),
        tables: tables.iter().map(|t| t.to_string()).collect(),
    }
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs()
}

#[test]
fn dfxtp_1_arc_shapes() {
    let arcs = arc_shapes(&kit().lib, "sky130_fd_sc_hd__dfxtp_1").unwrap();
    let constraints = ["fall_constraint", "rise_constraint"];
    let delays = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"];
    assert_eq!(
        arcs,
        [
            arc("CLK", "CLK", "min_pulse_width", None, &constraints),
            arc("CLK", "D", "hold_rising", None, &constraints),
            arc("CLK", "D", "setup_rising", None, &constraints),
            arc("CLK", "Q", "rising_edge", Some("non_unate"), &delays),
        ]
    );
}

#[test]
fn inv_1_arc_shapes() {
    let arcs = arc_shapes(&kit().lib, "sky130_fd_sc_hd__inv_1").unwrap();
    let delays = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"];
    assert_eq!(arcs, [arc("A", "Y", "combinational", Some("negative_unate"), &delays)]);
}

#[test]
fn dfxtp_1_ranges() {
    let ranges = kit_ranges(&kit().lib, "sky130_fd_sc_hd__dfxtp_1").unwrap();
    assert!(near(ranges.max_slew, 1.5e-9));
    assert!(near(ranges.max_load, 0.162058e-12));
    assert_eq!(ranges.constraint_slews.len(), 3);
    for (slew, expected) in ranges.constraint_slews.iter().zip([0.01e-9, 0.5e-9, 1.5e-9]) {
        assert!(near(*slew, expected), "{:?}", ranges.constraint_slews);
    }
}

#[test]
fn small_cell_ranges_follow_template_axes() {
    // load_first puts the load on index_1; cell_rise takes both indices from the template
    let ranges = kit_ranges(&case("small.lib"), "demo_dff").unwrap();
    assert!(near(ranges.max_slew, 700e-12));
    assert!(near(ranges.max_load, 4e-15));
    assert_eq!(ranges.constraint_slews.len(), 3);
    for (slew, expected) in ranges.constraint_slews.iter().zip([5e-12, 50e-12, 500e-12]) {
        assert!(near(*slew, expected), "{:?}", ranges.constraint_slews);
    }
}

#[test]
fn lef_areas() {
    let lef = kit().lef;
    assert!(near(lef_area(&lef, "sky130_fd_sc_hd__dfxtp_1").unwrap(), 20.0192));
    assert!(near(lef_area(&lef, "sky130_fd_sc_hd__inv_1").unwrap(), 3.7536));
}

#[test]
fn unknown_cell_fails() {
    let paths = kit();
    let message = format!("{:#}", arc_shapes(&paths.lib, "sky130_fd_sc_hd__nocell").unwrap_err());
    assert!(message.contains("no cell sky130_fd_sc_hd__nocell"), "{message}");
    let message = format!("{:#}", lef_area(&paths.lef, "sky130_fd_sc_hd__nocell").unwrap_err());
    assert!(message.contains("no MACRO sky130_fd_sc_hd__nocell"), "{message}");
}
