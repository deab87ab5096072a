use eptick::cell::{ArcDesc, CellDesc};
use eptick::kit::{arc_shapes, kit_paths, KitPaths};
use eptick::model::ArcShape;
use std::collections::BTreeSet;
use std::path::PathBuf;

fn cells_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells")
}

fn kit() -> KitPaths {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    match kit_paths(&root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80") {
        Ok(paths) => paths,
        Err(e) => panic!("this test reads the kit, set PDK_ROOT: {e:#}"),
    }
}

fn load(cell: &str) -> CellDesc {
    CellDesc::load(&cells_dir().join(format!("{cell}.toml"))).unwrap()
}

fn shape(arc: &ArcDesc) -> ArcShape {
    let mut tables = arc.tables.clone();
    tables.sort();
    ArcShape {
        related_pin: arc.related_pin.clone(),
        pin: arc.pin.clone(),
        timing_type: arc.timing_type.clone(),
        timing_sense: arc.timing_sense.clone(),
        tables,
    }
}

fn key(shape: &ArcShape) -> (&str, &str, &str) {
    (&shape.related_pin, &shape.pin, &shape.timing_type)
}

fn describe(shape: &ArcShape) -> String {
    let sense = shape.timing_sense.as_deref().unwrap_or("no sense");
    format!("{} {} to {} ({sense}, tables {})", shape.timing_type, shape.related_pin, shape.pin, shape.tables.join(" "))
}

/// Every problem found between a description's arcs and the kit's, one line each.
fn compare(desc: &CellDesc, kit: &[ArcShape]) -> Result<(), String> {
    let mut problems = Vec::new();
    let kit_arcs: BTreeSet<&ArcShape> = kit.iter().collect();
    let ours: Vec<ArcShape> = desc.arcs.iter().map(shape).collect();

    // our arcs, each as the kit has it
    let mut seen = BTreeSet::new();
    for arc in &ours {
        if !seen.insert(arc) {
            problems.push(format!("{} is listed twice", describe(arc)));
        } else if !kit_arcs.contains(arc) {
            match kit.iter().find(|k| key(k) == key(arc)) {
                Some(k) => problems.push(format!("{} differs from the kit's {}", describe(arc), describe(k))),
                None => problems.push(format!("{} is not in the kit", describe(arc))),
            }
        }
    }

    // the kit's arcs, each characterised or set aside
    let our_keys: BTreeSet<_> = ours.iter().map(key).collect();
    let set_aside: BTreeSet<_> = desc.not_characterised.iter().map(|n| (n.related_pin.as_str(), n.pin.as_str(), n.timing_type.as_str())).collect();
    for arc in kit {
        if !our_keys.contains(&key(arc)) && !set_aside.contains(&key(arc)) {
            problems.push(format!("the kit's {} is neither in arcs nor in not_characterised", describe(arc)));
        }
    }

    // not_characterised names kit arcs we leave out
    for entry in &desc.not_characterised {
        let entry_key = (entry.related_pin.as_str(), entry.pin.as_str(), entry.timing_type.as_str());
        if !kit.iter().any(|k| key(k) == entry_key) {
            problems.push(format!("not_characterised {} {} to {} is not in the kit", entry.timing_type, entry.related_pin, entry.pin));
        }
        if our_keys.contains(&entry_key) {
            problems.push(format!("{} {} to {} is both characterised and not", entry.timing_type, entry.related_pin, entry.pin));
        }
        if entry.reason.trim().is_empty() {
            problems.push(format!("not_characterised {} {} to {} gives no reason", entry.timing_type, entry.related_pin, entry.pin));
        }
    }

    if problems.is_empty() {
        Ok(())
    } else {
        Err(format!("{}: {}", desc.name, problems.join("; ")))
    }
}

fn problems_of(desc: &CellDesc) -> String {
    let kit_arcs = arc_shapes(&kit().lib, &desc.name).unwrap();
    compare(desc, &kit_arcs).expect_err("the altered description should not match the kit")
}

#[test]
fn descriptions_match_kit_arcs() {
    let lib = kit().lib;
    let mut files: Vec<PathBuf> = std::fs::read_dir(cells_dir())
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "toml"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "no cell descriptions in {}", cells_dir().display());

    let mut failures = Vec::new();
    for path in &files {
        let desc = CellDesc::load(path).unwrap();
        let stem = path.file_stem().unwrap().to_string_lossy();
        assert_eq!(desc.name, stem, "{} describes another cell", path.display());
        let kit_arcs = arc_shapes(&lib, &desc.name).unwrap();
        if let Err(message) = compare(&desc, &kit_arcs) {
            failures.push(message);
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn wrong_sense_fails() {
    let mut desc = load("sky130_fd_sc_hd__inv_1");
    desc.arcs[0].timing_sense = Some("positive_unate".into());
    let message = problems_of(&desc);
    assert!(message.contains("positive_unate") && message.contains("differs from the kit's"), "{message}");
}

#[test]
fn missing_table_fails() {
    let mut desc = load("sky130_fd_sc_hd__inv_1");
    desc.arcs[0].tables.retain(|t| t != "fall_transition");
    let message = problems_of(&desc);
    assert!(message.contains("differs from the kit's"), "{message}");
}

#[test]
fn unlisted_kit_arc_fails() {
    let mut desc = load("sky130_fd_sc_hd__dfxtp_1");
    desc.arcs.retain(|a| a.timing_type != "min_pulse_width");
    let message = problems_of(&desc);
    assert!(message.contains("min_pulse_width CLK to CLK") && message.contains("neither in arcs"), "{message}");
}

#[test]
fn arc_absent_from_kit_fails() {
    let mut desc = load("sky130_fd_sc_hd__dfxtp_1");
    let mut falling = desc.arcs.iter().find(|a| a.timing_type == "rising_edge").unwrap().clone();
    falling.timing_type = "falling_edge".into();
    desc.arcs.push(falling);
    let message = problems_of(&desc);
    assert!(message.contains("falling_edge CLK to Q") && message.contains("is not in the kit"), "{message}");
}
