//! Stage delays and slews of one path segment by bilinear lookup in the written tables. The
//! launching element's clock-to-Q starts the slews, and each stage passes them on, rise and
//! fall apart, swapped by every inverting stage. Alongside the slews we carry, for each edge
//! of the net, the sum of the delays of the chain of edges that ends in it, so the arrival of
//! either D edge comes out exactly.

use super::function::evaluate;
use super::library::{Arc, Cell, Library};
use super::path::{Segment, Stage};
use crate::model::Table;
use crate::table::lookup;
use anyhow::{anyhow, bail, Context, Result};

/// A rise and a fall value of one quantity, by the edge of the net it belongs to.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Edges {
    pub rise: f64,
    pub fall: f64,
}

impl Edges {
    pub fn new(rise: f64, fall: f64) -> Edges {
        Edges { rise, fall }
    }

    pub fn get(&self, rising: bool) -> f64 {
        if rising {
            self.rise
        } else {
            self.fall
        }
    }

    pub fn max(&self) -> f64 {
        self.rise.max(self.fall)
    }

    pub fn min(&self) -> f64 {
        self.rise.min(self.fall)
    }

    /// The values of the input edges behind each output edge of a stage.
    fn through(self, inverting: bool) -> Edges {
        if inverting {
            Edges { rise: self.fall, fall: self.rise }
        } else {
            self
        }
    }
}

impl std::ops::Add for Edges {
    type Output = Edges;
    fn add(self, other: Edges) -> Edges {
        Edges { rise: self.rise + other.rise, fall: self.fall + other.fall }
    }
}

/// A sequencing element with the arcs the calculator uses.
#[derive(Debug, Clone)]
pub struct Sequencer<'a> {
    pub cell: &'a Cell,
    pub clock_pin: String,
    pub data_pin: String,
    pub output: String,
    pub clock_to_q: &'a Arc,
    /// a latch's D to Q while it is transparent
    pub data_to_q: Option<&'a Arc>,
    pub setup: &'a Arc,
    pub hold: &'a Arc,
    /// the clock pin's min_pulse_width arc
    pub pulse_width: &'a Arc,
}

impl Sequencer<'_> {
    pub fn is_flip_flop(&self) -> bool {
        self.setup.timing_type == "setup_rising" && self.clock_to_q.timing_type == "rising_edge" && self.data_to_q.is_none()
    }

    /// A latch transparent while its clock is high: it opens on the rising edge and closes
    /// on the falling one.
    pub fn is_high_latch(&self) -> bool {
        self.setup.timing_type == "setup_falling" && self.clock_to_q.timing_type == "rising_edge" && self.data_to_q.is_some()
    }
}

pub fn sequencer<'a>(library: &'a Library, name: &str) -> Result<Sequencer<'a>> {
    let cell = library.cell(name)?;
    let one = |what: &str, arcs: Vec<&'a Arc>| -> Result<&'a Arc> {
        match arcs.as_slice() {
            [arc] => Ok(*arc),
            [] => bail!("{name} has no {what} arc in {}", library.source),
            _ => bail!("{name} has {} {what} arcs, and the calculator takes one", arcs.len()),
        }
    };
    let setup = one("setup", cell.arcs.iter().filter(|a| a.timing_type.starts_with("setup_")).collect())?;
    let hold = one("hold", cell.arcs.iter().filter(|a| a.timing_type.starts_with("hold_")).collect())?;
    if (hold.pin.as_str(), hold.related_pin.as_str()) != (setup.pin.as_str(), setup.related_pin.as_str()) {
        bail!("{name}: setup is on {} against {}, but hold on {} against {}", setup.pin, setup.related_pin, hold.pin, hold.related_pin);
    }
    let clock_pin = setup.related_pin.clone();
    let clock_to_q = one(
        "clock-to-output",
        cell.arcs.iter().filter(|a| a.related_pin == clock_pin && matches!(a.timing_type.as_str(), "rising_edge" | "falling_edge")).collect(),
    )?;
    let output = clock_to_q.pin.clone();
    let data_to_q = cell.arcs.iter().find(|a| a.related_pin == setup.pin && a.pin == output && a.timing_type == "combinational");
    let pulse_width = one(
        "min_pulse_width",
        cell.arcs.iter().filter(|a| a.related_pin == clock_pin && a.pin == clock_pin && a.timing_type == "min_pulse_width").collect(),
    )?;
    Ok(Sequencer { cell, clock_pin, data_pin: setup.pin.clone(), output, clock_to_q, data_to_q, setup, hold, pulse_width })
}

fn table<'a>(arc: &'a Arc, name: &str, label: &str) -> Result<&'a Table> {
    arc.table(name).ok_or_else(|| anyhow!("{label}: arc {} to {} has no {name} table", arc.related_pin, arc.pin))
}

fn look(table: &Table, x: f64, y: f64, label: &str, axes: (&str, &str)) -> Result<f64> {
    lookup(table, x, y).with_context(|| format!("{label}: {} at {} {:.3} ps and {} {:.4}", table.name, axes.0, x * 1e12, axes.1, y * if axes.1 == "load" { 1e15 } else { 1e12 }))
}

/// Delays and output slews of an arc, by output edge, for input slews by the edge that
/// causes each output edge.
pub fn arc_timing(arc: &Arc, slew: Edges, load: Edges, label: &str) -> Result<(Edges, Edges)> {
    let axes = ("input slew", "load");
    let delay = Edges {
        rise: look(table(arc, "cell_rise", label)?, slew.rise, load.rise, label, axes)?,
        fall: look(table(arc, "cell_fall", label)?, slew.fall, load.fall, label, axes)?,
    };
    let slew_out = Edges {
        rise: look(table(arc, "rise_transition", label)?, slew.rise, load.rise, label, axes)?,
        fall: look(table(arc, "fall_transition", label)?, slew.fall, load.fall, label, axes)?,
    };
    Ok((delay, slew_out))
}

/// Setup or hold of one D edge at a clock slew and a data slew.
pub fn constraint(arc: &Arc, rising: bool, clock_slew: f64, data_slew: f64, label: &str) -> Result<f64> {
    let name = if rising { "rise_constraint" } else { "fall_constraint" };
    look(table(arc, name, label)?, clock_slew, data_slew, &format!("{label}, {}", arc.timing_type), ("clock slew", "data slew"))
}

/// The least high (`rise_constraint`) or low (`fall_constraint`) pulse of a sequencing
/// element's clock at the clock slew; None where the library gives no such table.
pub fn min_pulse_width(element: &Sequencer, high: bool, clock_slew: f64, label: &str) -> Result<Option<f64>> {
    let name = if high { "rise_constraint" } else { "fall_constraint" };
    match element.pulse_width.table(name) {
        None => Ok(None),
        Some(table) => Ok(Some(crate::table::lookup_1d(table, clock_slew).with_context(|| format!("{label}, {} {} min_pulse_width", element.cell.name, element.clock_pin))?)),
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct StageTiming {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub inverting: bool,
    /// by the input net's edge
    pub slew_in: Edges,
    /// by the output edge, the next pin and the wire
    pub load: Edges,
    pub delay: Edges,
    pub slew_out: Edges,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LaunchTiming {
    pub cell: String,
    pub clock_pin: String,
    pub data_pin: String,
    pub output: String,
    pub clock_slew: f64,
    /// by Q's edge
    pub load: Edges,
    pub delay: Edges,
    pub slew: Edges,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SegmentTiming {
    pub launch: LaunchTiming,
    pub stages: Vec<StageTiming>,
    pub capture_cell: String,
    pub capture_pin: String,
    pub capture_clock: String,
    /// by D's edge
    pub data_slew: Edges,
    /// by D's edge: the clock-to-Q of the Q edge that becomes that D edge
    pub launch_delay: Edges,
    /// by D's edge: the stage delays along that chain
    pub stage_delay: Edges,
    /// whether the stages invert, so Q rising becomes D falling
    pub inverting: bool,
}

impl SegmentTiming {
    /// From the launching clock edge's 50 % point to D's 50 % point, by D's edge.
    pub fn arrival(&self) -> Edges {
        self.launch_delay + self.stage_delay
    }

    /// Q's load, by Q's edge.
    pub fn launch_load(&self) -> Edges {
        self.launch.load
    }
}

/// The load a pin and a wire put on a net, by the net's edge.
fn net_load(cell: &Cell, pin: &str, wire: f64, label: &str) -> Result<Edges> {
    let found = cell.pins.get(pin).ok_or_else(|| anyhow!("{label}: {} has no pin {pin}", cell.name))?;
    let edge = |rising: bool| found.load(rising).ok_or_else(|| anyhow!("{label}: pin {pin} of {} states no capacitance", cell.name));
    Ok(Edges { rise: edge(true)? + wire, fall: edge(false)? + wire })
}

struct ResolvedStage<'a> {
    stage: &'a Stage,
    arc: &'a Arc,
    inverting: bool,
    cell: &'a Cell,
}

fn resolve_stage<'a>(library: &'a Library, stage: &'a Stage, label: &str) -> Result<ResolvedStage<'a>> {
    let cell = library.cell(&stage.cell).with_context(|| label.to_string())?;
    let inputs: Vec<&str> = cell.pins.values().filter(|p| p.direction == "input").map(|p| p.name.as_str()).collect();
    if !inputs.contains(&stage.pin.as_str()) {
        bail!("{label}: {} has no input pin {} (its inputs are {})", stage.cell, stage.pin, inputs.join(", "));
    }
    for input in inputs.iter().filter(|p| **p != stage.pin) {
        if !stage.ties.contains_key(*input) {
            bail!("{label}: input {input} of {} is neither on the path nor tied", stage.cell);
        }
    }
    if let Some(tied) = stage.ties.keys().find(|t| !inputs.contains(&t.as_str())) {
        bail!("{label}: ties {tied}, which is not an input of {}", stage.cell);
    }
    let arcs: Vec<&Arc> = cell.arcs.iter().filter(|a| a.related_pin == stage.pin && a.timing_type == "combinational").collect();
    let arc = match arcs.as_slice() {
        [arc] => *arc,
        [] => bail!("{label}: {} has no combinational arc from {}", stage.cell, stage.pin),
        _ => bail!("{label}: {} has {} arcs from {}, and a path stage drives one output", stage.cell, arcs.len(), stage.pin),
    };
    let inverting = match arc.timing_sense.as_deref() {
        Some("negative_unate") => true,
        Some("positive_unate") => false,
        other => bail!("{label}: arc {} to {} is {other:?}, so the edge it passes on is not fixed", arc.related_pin, arc.pin),
    };

    // The written library records no side state, so the ties are held to the function: the
    // path's input must steer the output, in the arc's sense.
    let function = cell
        .pins
        .get(&arc.pin)
        .and_then(|p| p.function.as_deref())
        .ok_or_else(|| anyhow!("{label}: output {} of {} states no function, so its ties cannot be checked", arc.pin, stage.cell))?;
    let mut levels = stage.ties.clone();
    levels.insert(stage.pin.clone(), false);
    let low = evaluate(function, &levels).with_context(|| label.to_string())?;
    levels.insert(stage.pin.clone(), true);
    let high = evaluate(function, &levels).with_context(|| label.to_string())?;
    if low == high {
        bail!("{label}: with these ties {} of {} stays {} whatever {} does", arc.pin, stage.cell, if low { "high" } else { "low" }, stage.pin);
    }
    if high == inverting {
        bail!("{label}: with these ties {} follows {} the other way from its {} tables", arc.pin, stage.pin, arc.timing_sense.as_deref().unwrap_or(""));
    }
    Ok(ResolvedStage { stage, arc, inverting, cell })
}

/// Times one segment: the launching element's clock-to-Q at the clock slew, then every stage.
pub fn time_segment(library: &Library, segment: &Segment, clock_slew: f64, label: &str) -> Result<SegmentTiming> {
    let launch = sequencer(library, &segment.launch.cell).with_context(|| format!("{label}, launching element"))?;
    let capture = sequencer(library, &segment.capture.cell).with_context(|| format!("{label}, capturing element"))?;
    let stages = segment
        .stages
        .iter()
        .enumerate()
        .map(|(j, stage)| resolve_stage(library, stage, &format!("{label}, stage {j} ({} {})", stage.cell, stage.pin)))
        .collect::<Result<Vec<_>>>()?;

    // loads: the next pin on the path and the wire
    let mut loads = Vec::with_capacity(stages.len() + 1);
    let mut wires = vec![segment.launch.wire];
    wires.extend(stages.iter().map(|s| s.stage.wire));
    for (k, wire) in wires.iter().enumerate() {
        let here = if k == 0 { format!("{label}, launching element") } else { format!("{label}, stage {}", k - 1) };
        let load = match stages.get(k) {
            Some(next) => net_load(next.cell, &next.stage.pin, *wire, &here)?,
            None => net_load(capture.cell, &capture.data_pin, *wire, &here)?,
        };
        loads.push(load);
    }

    // clock-to-Q
    let here = format!("{label}, {} {} to {}", segment.launch.cell, launch.clock_pin, launch.output);
    let (delay, slew) = arc_timing(launch.clock_to_q, Edges::new(clock_slew, clock_slew), loads[0], &here)?;
    let launch_timing = LaunchTiming {
        cell: segment.launch.cell.clone(),
        clock_pin: launch.clock_pin.clone(),
        data_pin: launch.data_pin.clone(),
        output: launch.output.clone(),
        clock_slew,
        load: loads[0],
        delay,
        slew,
    };

    // stages, with the chain sums carried by net edge
    let mut net_slew = slew;
    let mut launch_delay = delay;
    let mut stage_delay = Edges::default();
    let mut inverting = false;
    let mut timings = Vec::with_capacity(stages.len());
    for (j, resolved) in stages.iter().enumerate() {
        let here = format!("{label}, stage {j} ({} {} to {})", resolved.stage.cell, resolved.stage.pin, resolved.arc.pin);
        let load = loads[j + 1];
        let (delay, slew_out) = arc_timing(resolved.arc, net_slew.through(resolved.inverting), load, &here)?;
        timings.push(StageTiming {
            cell: resolved.stage.cell.clone(),
            pin: resolved.stage.pin.clone(),
            output: resolved.arc.pin.clone(),
            inverting: resolved.inverting,
            slew_in: net_slew,
            load,
            delay,
            slew_out,
        });
        launch_delay = launch_delay.through(resolved.inverting);
        stage_delay = stage_delay.through(resolved.inverting) + delay;
        inverting ^= resolved.inverting;
        net_slew = slew_out;
    }

    Ok(SegmentTiming {
        launch: launch_timing,
        stages: timings,
        capture_cell: segment.capture.cell.clone(),
        capture_pin: capture.data_pin.clone(),
        capture_clock: capture.clock_pin.clone(),
        data_slew: net_slew,
        launch_delay,
        stage_delay,
        inverting,
    })
}

#[cfg(test)]
mod tests {
    use super::super::library::{parse_library, tests::LIBRARY};
    use super::super::path::{Element, Segment, Stage};
    use super::*;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    fn stage(cell: &str, wire: f64) -> Stage {
        Stage { cell: cell.into(), pin: "A".into(), ties: Default::default(), wire }
    }

    fn segment(stages: Vec<Stage>, wire: f64) -> Segment {
        Segment { launch: Element { cell: "dff".into(), wire, d_slew: None, phase: None }, stages, capture: Element { cell: "dff".into(), wire: 0.0, d_slew: None, phase: None }, side: Vec::new() }
    }

    #[test]
    fn larger_and_smaller_edge_in_both_orders() {
        assert_eq!((Edges::new(3.0, 5.0).max(), Edges::new(3.0, 5.0).min()), (5.0, 3.0));
        assert_eq!((Edges::new(5.0, 3.0).max(), Edges::new(5.0, 3.0).min()), (5.0, 3.0));
        assert_eq!(Edges::new(3.0, 5.0).through(true), Edges::new(5.0, 3.0));
        assert_eq!(Edges::new(3.0, 5.0).through(false), Edges::new(3.0, 5.0));
    }

    #[test]
    fn off_the_grid_in_both_axes_and_in_the_last_interval() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let inv = &library.cell("inv").unwrap().arcs[0];
        // cell_rise corners 20, 40 / 30, 56 ps at slews 10, 100 ps and loads 1, 5 fF; at a slew
        // of 55 ps (share 0.5) and 4 fF (share 0.75): rows 35 and 49.5, so 42.25 ps
        let (delay, _) = arc_timing(inv, Edges::new(55.0 * PS, 55.0 * PS), Edges::new(4.0 * FF, 4.0 * FF), "t").unwrap();
        assert!(near(delay.rise, 42.25 * PS), "{:e}", delay.rise);
        // last intervals, corners 56, 120 / 95, 170 ps at 100, 400 ps and 5, 20 fF; at 340 ps
        // (0.8) and 8.75 fF (0.25): rows 72 and 113.75, so 105.4 ps
        let (delay, _) = arc_timing(inv, Edges::new(340.0 * PS, 340.0 * PS), Edges::new(8.75 * FF, 8.75 * FF), "t").unwrap();
        assert!(near(delay.rise, 105.4 * PS), "{:e}", delay.rise);
        // cell_fall 10, 26 / 18, 36 ps at slew 91 ps (0.9) and 2 fF (0.25): rows 14 and 22.5, so 21.65 ps
        let (delay, slew) = arc_timing(inv, Edges::new(10.0 * PS, 91.0 * PS), Edges::new(1.0 * FF, 2.0 * FF), "t").unwrap();
        assert!(near(delay.fall, 21.65 * PS), "{:e}", delay.fall);
        // rise_transition on its first corner, unchanged
        assert!(near(slew.rise, 12.0 * PS));
    }

    #[test]
    fn a_slew_or_load_just_outside_fails() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let inv = &library.cell("inv").unwrap().arcs[0];
        for (slew, load, says) in [
            (400.0 * PS * (1.0 + 1e-6), 2.0 * FF, "index_1"),
            (10.0 * PS * (1.0 - 1e-6), 2.0 * FF, "index_1"),
            (50.0 * PS, 20.0 * FF * (1.0 + 1e-6), "index_2"),
            (50.0 * PS, 1.0 * FF * (1.0 - 1e-6), "index_2"),
        ] {
            let error = format!("{:#}", arc_timing(inv, Edges::new(slew, slew), Edges::new(load, load), "stage 3").unwrap_err());
            assert!(error.contains(says) && error.contains("not extrapolated") && error.starts_with("stage 3"), "{error}");
        }
    }

    #[test]
    fn a_rise_through_an_inverter_comes_out_a_fall() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let timed = time_segment(&library, &segment(vec![stage("inv", 0.5 * FF)], 0.0), 10.0 * PS, "t").unwrap();
        // Q's load is the inverter's A, 2.1 fF rising and 1.9 fF falling; the inverter's own
        // load is D, 1.1 fF rising and 0.9 fF falling, and its 0.5 fF of wire
        assert!(near(timed.launch.load.rise, 2.1 * FF) && near(timed.launch.load.fall, 1.9 * FF));
        assert!(near(timed.stages[0].load.rise, 1.6 * FF) && near(timed.stages[0].load.fall, 1.4 * FF));
        assert!(timed.inverting);
        let first = &timed.stages[0];
        // the inverter's falling output is looked up at Q's rising slew, and D falling starts
        // with Q rising
        let (delay, _) = arc_timing(&library.cell("inv").unwrap().arcs[0], Edges::new(timed.launch.slew.fall, timed.launch.slew.rise), first.load, "t").unwrap();
        assert_eq!(first.delay, delay);
        assert_eq!(timed.launch_delay, Edges::new(timed.launch.delay.fall, timed.launch.delay.rise));
        assert_eq!(timed.stage_delay, first.delay);
        assert_eq!(timed.data_slew, first.slew_out);
        assert!(timed.launch.delay.rise != timed.launch.delay.fall && first.delay.rise != first.delay.fall);

        // two inverters and a buffer: the chain sums follow the edges
        let timed = time_segment(&library, &segment(vec![stage("inv", 2.0 * FF), stage("inv", 2.0 * FF), stage("buf", 1.0 * FF)], 0.0), 10.0 * PS, "t").unwrap();
        let s = &timed.stages;
        assert!(!timed.inverting);
        assert!(near(timed.stage_delay.rise, s[0].delay.fall + s[1].delay.rise + s[2].delay.rise));
        assert!(near(timed.arrival().fall, timed.launch.delay.fall + s[0].delay.rise + s[1].delay.fall + s[2].delay.fall));
    }

    #[test]
    fn missing_cells_pins_and_ties_fail() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let mut bad = segment(vec![stage("nokit_inv", 0.0)], 0.0);
        let error = format!("{:#}", time_segment(&library, &bad, 10.0 * PS, "path p").unwrap_err());
        assert!(error.contains("has no cell nokit_inv"), "{error}");
        bad.stages[0] = Stage { cell: "inv".into(), pin: "B".into(), ties: Default::default(), wire: 0.0 };
        let error = format!("{:#}", time_segment(&library, &bad, 10.0 * PS, "path p").unwrap_err());
        assert!(error.contains("no input pin B"), "{error}");
        bad.stages[0] = stage("inv", 0.0);
        bad.stages[0].ties.insert("C".into(), true);
        let error = format!("{:#}", time_segment(&library, &bad, 10.0 * PS, "path p").unwrap_err());
        assert!(error.contains("ties C"), "{error}");
        // a NAND2 passes A on only with B high
        let mut nand = Stage { cell: "nand".into(), pin: "A".into(), ties: Default::default(), wire: 1.0 * FF };
        nand.ties.insert("B".into(), true);
        bad.stages[0] = nand.clone();
        assert!(time_segment(&library, &bad, 10.0 * PS, "path p").is_ok());
        nand.ties.insert("B".into(), false);
        bad.stages[0] = nand.clone();
        let error = format!("{:#}", time_segment(&library, &bad, 10.0 * PS, "path p").unwrap_err());
        assert!(error.contains("Y of nand stays high whatever A does"), "{error}");
        nand.ties.clear();
        bad.stages[0] = nand;
        let error = format!("{:#}", time_segment(&library, &bad, 10.0 * PS, "path p").unwrap_err());
        assert!(error.contains("input B of nand is neither on the path nor tied"), "{error}");
        bad.stages[0] = stage("inv", 0.0);
        bad.launch.cell = "inv".into();
        let error = format!("{:#}", time_segment(&library, &bad, 10.0 * PS, "path p").unwrap_err());
        assert!(error.contains("inv has no setup arc"), "{error}");
        // the clock slew outside the clock-to-Q table
        let error = format!("{:#}", time_segment(&library, &segment(vec![], 0.0), 5.0 * PS, "path p").unwrap_err());
        assert!(error.contains("CLK to Q") && error.contains("not extrapolated"), "{error}");
    }
}
