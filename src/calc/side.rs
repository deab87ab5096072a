//! Side launches as plain segments. The main segment and each side path meet on the inputs of
//! the main segment's last stage, so each is timed as a segment of its own with the other
//! inputs of that stage tied at the level that lets its own input steer the output.

use super::function::evaluate;
use super::library::Library;
use super::path::{Segment, Stage};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

/// The level at which every input in `free` lets `stage.pin` steer the stage's output, with
/// the stage's own ties; true first.
pub fn steering_level(library: &Library, stage: &Stage, free: &[&str], label: &str) -> Result<bool> {
    let cell = library.cell(&stage.cell).with_context(|| label.to_string())?;
    let outputs: Vec<_> = cell.pins.values().filter(|p| p.direction == "output").collect();
    let [output] = outputs.as_slice() else {
        bail!("{label}: {} has {} outputs, and a stage where paths meet drives one", stage.cell, outputs.len());
    };
    let function = output.function.as_deref().ok_or_else(|| anyhow!("{label}: output {} of {} states no function", output.name, stage.cell))?;
    for level in [true, false] {
        let mut levels: BTreeMap<String, bool> = stage.ties.clone();
        for pin in free {
            levels.insert(pin.to_string(), level);
        }
        levels.insert(stage.pin.clone(), false);
        let low = evaluate(function, &levels).with_context(|| label.to_string())?;
        levels.insert(stage.pin.clone(), true);
        let high = evaluate(function, &levels).with_context(|| label.to_string())?;
        if low != high {
            return Ok(level);
        }
    }
    bail!("{label}: no level of {} lets {} of {} steer {}", free.join(" and "), stage.pin, stage.cell, output.name)
}

/// The segment as the calculator times it: with no side launch, itself; with some, its last
/// stage has each side's pin tied at the level that lets the segment's own pin steer.
pub fn main_segment(library: &Library, segment: &Segment, label: &str) -> Result<Segment> {
    let mut plain = segment.clone();
    plain.side.clear();
    if segment.side.is_empty() {
        return Ok(plain);
    }
    let last = plain.stages.last_mut().ok_or_else(|| anyhow!("{label}: side launches with no stage to end on"))?;
    let free: Vec<&str> = segment.side.iter().map(|s| s.pin.as_str()).collect();
    let level = steering_level(library, last, &free, &format!("{label}, last stage"))?;
    for pin in free {
        last.ties.insert(pin.to_string(), level);
    }
    Ok(plain)
}

/// Side launch `j` as a segment of its own: its launch and stages, then the main segment's
/// last stage entered on the side's pin, with the main pin and every other side's pin tied
/// at the level that lets it steer, then the main segment's capture.
pub fn side_segment(library: &Library, segment: &Segment, j: usize, label: &str) -> Result<Segment> {
    let side = &segment.side[j];
    let joined = segment.stages.last().ok_or_else(|| anyhow!("{label}: a side launch with no stage to end on"))?;
    let mut stage = Stage { cell: joined.cell.clone(), pin: side.pin.clone(), ties: joined.ties.clone(), wire: joined.wire };
    let mut free = vec![joined.pin.as_str()];
    free.extend(segment.side.iter().enumerate().filter(|(i, _)| *i != j).map(|(_, s)| s.pin.as_str()));
    let level = steering_level(library, &stage, &free, &format!("{label}, stage where it meets the main path"))?;
    for pin in free {
        stage.ties.insert(pin.to_string(), level);
    }
    let mut stages = side.stages.clone();
    stages.push(stage);
    Ok(Segment { launch: side.launch.clone(), stages, capture: segment.capture.clone(), side: Vec::new() })
}

#[cfg(test)]
mod tests {
    use super::super::library::{parse_library, tests::LIBRARY};
    use super::super::path::{Element, Side};
    use super::*;

    fn stage(cell: &str, pin: &str) -> Stage {
        Stage { cell: cell.into(), pin: pin.into(), ties: Default::default(), wire: 1e-15 }
    }

    #[test]
    fn a_nand_steers_with_its_other_input_high_and_an_or_low() {
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        assert!(steering_level(&library, &stage("nand", "A"), &["B"], "t").unwrap());
        assert!(steering_level(&library, &stage("nand", "B"), &["A"], "t").unwrap());
        // the same cell as an OR: only a low B lets A through
        let nand = library.cells.get_mut("nand").unwrap();
        nand.pins.values_mut().find(|p| p.direction == "output").unwrap().function = Some("(A | B)".into());
        assert!(!steering_level(&library, &stage("nand", "A"), &["B"], "t").unwrap());
        // and as an AND with a third input tied low, nothing does
        let nand = library.cells.get_mut("nand").unwrap();
        nand.pins.values_mut().find(|p| p.direction == "output").unwrap().function = Some("(A & B & C)".into());
        let mut tied = stage("nand", "A");
        tied.ties.insert("C".into(), false);
        let error = format!("{:#}", steering_level(&library, &tied, &["B"], "t").unwrap_err());
        assert!(error.contains("no level of B lets A of nand steer"), "{error}");
        // an inverter has nothing free and steers at once
        assert!(steering_level(&library, &stage("inv", "A"), &[], "t").unwrap());
        // a missing cell fails
        assert!(steering_level(&library, &stage("nokit_cell", "A"), &["B"], "t").is_err());
    }

    #[test]
    fn the_main_and_side_segments_tie_each_other_at_the_steering_level() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let flop = |wire: f64| Element { cell: "dff".into(), wire, d_slew: None, phase: None };
        let segment = Segment {
            launch: flop(1e-15),
            stages: vec![stage("inv", "A"), stage("nand", "A")],
            capture: flop(0.0),
            side: vec![Side { launch: flop(2e-15), stages: vec![stage("inv", "A")], stage: 1, pin: "B".into() }],
        };
        let main = main_segment(&library, &segment, "t").unwrap();
        assert!(main.side.is_empty());
        assert_eq!(main.stages[1].ties.get("B"), Some(&true));
        assert!(main.stages[0].ties.is_empty());

        let side = side_segment(&library, &segment, 0, "t").unwrap();
        assert_eq!(side.launch.wire, 2e-15);
        assert_eq!(side.stages.len(), 2);
        assert_eq!((side.stages[1].cell.as_str(), side.stages[1].pin.as_str()), ("nand", "B"));
        assert_eq!(side.stages[1].ties.get("A"), Some(&true));
        assert_eq!(side.stages[1].wire, 1e-15);
        assert_eq!(side.capture, segment.capture);

        // no side: the segment itself
        let alone = Segment { side: Vec::new(), ..segment.clone() };
        assert_eq!(main_segment(&library, &alone, "t").unwrap(), alone);
    }
}
