use eptick::kit::{arc_shapes, kit_paths, kit_ranges, lef_area, shipped_cell, KitPaths};
use eptick::table::lookup;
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

#[test]
fn shipped_tables_turn_a_load_first_template_round() {
    let cell = shipped_cell(&case("shipped.lib"), "demo_inv").unwrap();
    let pin = &cell.capacitances[0];
    assert_eq!(pin.pin, "A");
    assert!(near(pin.rise, 2.6e-15) && near(pin.fall, 2.4e-15));
    let [arc] = cell.arcs.as_slice() else { panic!("{:?}", cell.arcs) };
    assert_eq!((arc.related_pin.as_str(), arc.pin.as_str(), arc.timing_sense.as_deref()), ("A", "Y", Some("negative_unate")));
    let rise = arc.tables.iter().find(|t| t.name == "cell_rise").unwrap();
    assert!(near(rise.index_1[1], 700e-12) && near(rise.index_2[1], 4e-15), "{rise:?}");
    // the file's row for 4 fF is 13, 14 ps at 10 and 700 ps
    assert!(near(lookup(rise, 10e-12, 4e-15).unwrap(), 13e-12));
    assert!(near(lookup(rise, 700e-12, 1e-15).unwrap(), 12e-12));
    let fall_transition = arc.tables.iter().find(|t| t.name == "fall_transition").unwrap();
    assert!(near(lookup(fall_transition, 700e-12, 4e-15).unwrap(), 44e-12));
    assert_eq!(arc.tables.len(), 4);
}

#[test]
fn shipped_capacitance_falls_back_to_the_plain_attribute() {
    let cell = shipped_cell(&case("shipped.lib"), "demo_buf").unwrap();
    assert!(near(cell.capacitances[0].rise, 1.5e-15) && near(cell.capacitances[0].fall, 1.5e-15));
    assert_eq!(cell.arcs[0].timing_sense.as_deref(), Some("positive_unate"));
}

#[test]
fn shipped_cells_that_cannot_be_read_fail() {
    let lib = case("shipped.lib");
    for (cell, expected) in [
        ("demo_when", "when condition"),
        ("demo_garbled", "`1.5x` is not a number"),
        ("demo_short", "values do not fill 2 rows of 2"),
        ("demo_none", "no cell demo_none"),
    ] {
        let message = format!("{:#}", shipped_cell(&lib, cell).unwrap_err());
        assert!(message.contains(expected), "{cell}: {message}");
    }
}

#[test]
fn kit_inv_4_as_shipped() {
    let cell = shipped_cell(&kit().lib, "sky130_fd_sc_hd__inv_4").unwrap();
    assert!(near(cell.capacitances[0].rise, 9.408e-15) && near(cell.capacitances[0].fall, 8.6e-15));
    let fall = cell.arcs[0].tables.iter().find(|t| t.name == "cell_fall").unwrap();
    assert!(near(fall.values[0][0], 11.9441e-12) && near(fall.values[6][0], -53.7422e-12));
    assert!(near(fall.index_1[6], 1.5e-9) && near(fall.index_2[6], 563.059e-15));
    let nand = shipped_cell(&kit().lib, "sky130_fd_sc_hd__nand2_1").unwrap();
    let mut arcs: Vec<&str> = nand.arcs.iter().map(|a| a.related_pin.as_str()).collect();
    arcs.sort();
    assert_eq!(arcs, ["A", "B"]);
}
