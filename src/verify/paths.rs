//! Whole timed paths against a transistor-level run of each path on the kit's plain netlists.
//! One deck a path holds every run: the arrivals at the path's own period, a bisection on the
//! period, for a two-phase loop a bisection on the nonoverlap, for a flip-flop path with a
//! contour pick one run at the period that pick predicts, and for a chain of flip-flops one run
//! at the predicted least period. Every run lasts a fixed number of clock cycles and is judged
//! on the same windows, in the deck for its bisection and again here from the echoed values,
//! so the replay checks each step the deck took.

use crate::calc::path::{PathDesc, Scheme};
use crate::cell::CellDesc;
use crate::characterise::ramp::{self, Edge};
use crate::characterise::search::{self, search_verdict, Bisection, SearchLimits, Verdict};
use crate::characterise::{self, Setting};
use crate::job::Job;
use crate::model::Conditions;
use crate::netlist::{self, supply_node};
use crate::spice::{self, num, Deck, Outcome, Record, Runner};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Each direct figure must be within 10 % of its prediction.
pub const BOUND: f64 = 0.10;
/// Rising edges of the launching clock in every run of a single segment or a loop.
pub const EDGES: usize = 6;
/// The windows judged, each one cycle long from a launching edge. Window 0 starts from the
/// operating point and the last edge launches nothing that is captured, so neither is judged.
pub const WINDOWS: std::ops::RangeInclusive<usize> = 1..=EDGES - 2;
/// Window numbers are single digits in the deck's vector names.
const LAST_WINDOW: usize = 9;
/// A two-phase loop works only if the arrival at each capturing D is no later, by more than
/// this, than two cycles before; a loop slower than its period slips by the shortfall every
/// cycle and may still capture for a few cycles on borrowed time.
pub const DRIFT: f64 = 1e-12;
/// First rising edge of the launching clock.
pub(crate) const T0: f64 = 200e-12;
/// Largest time step of every transient, as the characteriser's benches use.
pub(crate) const T_STEP: f64 = 2e-12;
/// A sampled output counts as a level within this share of vdd of its rail.
pub(crate) const BAND: f64 = 0.1;
/// The period bracket, as shares of the predicted least period.
pub(crate) const PERIOD_BRACKET: [f64; 2] = [0.5, 1.6];
/// The nonoverlap bracket reaches this share of the predicted nonoverlap either side of it,
/// and at least this far.
const NONOVERLAP_SHARE: f64 = 0.5;
const NONOVERLAP_REACH: f64 = 100e-12;

/// The bound of each clock-to-Q of a chain's later flip-flops.
pub const CLOCK_TO_Q_BOUND: Bound = Bound::ShareOrTime(0.05, 2e-12);

/// The band of a later flip-flop's clock-to-Q whose D came with slack: from tcq0 to the
/// predicted tcq0 + c, each end widened as `CLOCK_TO_Q_BOUND` allows.
pub fn clock_to_q_band(tcq0: f64) -> Bound {
    Bound::Band { low: tcq0, share: 0.05, time: 2e-12 }
}

/// How far a direct figure may be from its prediction.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    /// this share of the direct figure
    Share(f64),
    /// the larger of this share of the direct figure and this time
    ShareOrTime(f64, f64),
    /// from `low` to the predicted figure, each end widened by the larger of this share of
    /// the direct figure and this time
    Band { low: f64, share: f64, time: f64 },
    /// none: the figure is shown against the direct one, and misses only where there is no
    /// direct figure
    Shown,
}

impl Bound {
    pub fn holds(self, predicted: f64, direct: f64) -> bool {
        match self {
            Bound::Share(share) => (predicted - direct).abs() <= share * direct.abs(),
            Bound::ShareOrTime(share, time) => (predicted - direct).abs() <= (share * direct.abs()).max(time),
            Bound::Band { low, share, time } => {
                let allowed = (share * direct.abs()).max(time);
                direct >= low - allowed && direct <= predicted + allowed
            }
            Bound::Shown => true,
        }
    }

    pub fn text(self) -> String {
        match self {
            Bound::Share(share) => format!("{:.0} %", share * 100.0),
            Bound::ShareOrTime(share, time) => format!("{:.0} % or {:.0} ps", share * 100.0, time * 1e12),
            Bound::Band { share, time, .. } => format!("band, {:.0} % or {:.0} ps past either end", share * 100.0, time * 1e12),
            Bound::Shown => "shown".to_string(),
        }
    }

    /// How far a direct figure lies from the prediction, or for a band from its nearer end,
    /// as a share of the direct figure; zero inside a band.
    pub fn error(self, predicted: f64, direct: f64) -> f64 {
        let off = match self {
            Bound::Band { low, .. } if direct < low => low - direct,
            Bound::Band { .. } if direct > predicted => predicted - direct,
            Bound::Band { .. } => 0.0,
            _ => predicted - direct,
        };
        off / direct.abs()
    }
}

pub fn within_bound(predicted: f64, direct: f64) -> bool {
    Bound::Share(BOUND).holds(predicted, direct)
}

/// Rising edges of each clock in a run. The data of a chain reach segment s first in window
/// s + 1, so a chain takes one edge more for each segment after the first and its last
/// segment is judged on as many windows as a single one.
pub fn edge_count(path: &PathDesc) -> usize {
    match path.scheme {
        Scheme::FlipFlops => EDGES + path.segments.len() - 1,
        Scheme::TwoPhase | Scheme::Pulsed => EDGES,
        Scheme::Mixed => super::mixed::edge_count(path),
    }
}

/// The windows judged on segment s: those in which its launching output moves.
pub fn windows(path: &PathDesc, s: usize) -> std::ops::RangeInclusive<usize> {
    match path.scheme {
        Scheme::FlipFlops => 1 + s..=edge_count(path) - 2,
        Scheme::TwoPhase | Scheme::Pulsed | Scheme::Mixed => WINDOWS,
    }
}

// predictions

/// Arrival at a capturing D from the launching clock edge's 50 % point, by D's edge, or
/// another time by the edge its name gives.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Arrival {
    pub rise: f64,
    pub fall: f64,
}

/// The ideal D of a flip-flop path's first launching flip-flop, by its D edge: the slew at
/// which the calculator charged that flip-flop, and its setup at that slew and the clock slew.
/// Each D edge comes exactly its setup before the clock edge that launches it.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LaunchD {
    pub slew: Arrival,
    pub setup: Arrival,
}

/// What the calculator predicts for one path. Times in seconds.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathPrediction {
    pub name: String,
    /// one a segment, in the description's order
    pub arrivals: Vec<Arrival>,
    pub least_period: f64,
    /// two-phase only: the least nonoverlap that meets the min-delay row
    #[serde(default)]
    pub least_nonoverlap: Option<f64>,
    /// flip-flops only, where the contour pick applies: the period it predicts
    #[serde(default)]
    pub contour_period: Option<f64>,
    /// flip-flops only
    #[serde(default)]
    pub launch_d: Option<LaunchD>,
    /// chains of flip-flops only: the clock-to-Q of each launching flip-flop after the first,
    /// in the segments' order
    #[serde(default)]
    pub clock_to_q: Vec<LaunchClock>,
    /// mixed only: the period at which the first capturing latch borrows exactly up to its
    /// bound
    #[serde(default)]
    pub bound_period: Option<f64>,
}

/// Whether each D edge of a later flip-flop of a chain comes at its setup at the least
/// period.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AtSetup {
    pub rise: bool,
    pub fall: bool,
}

/// A later flip-flop of a chain by Q's edge: the tables' clock-to-Q, its pushout c, and
/// which Q edges come from a D at setup. Those are held to tcq0 + c, and the others, whose D
/// came with slack, to the band from tcq0 to tcq0 + c.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LaunchClock {
    pub tcq0: Arrival,
    pub pushout: Arrival,
    pub at_setup: AtSetup,
}

impl LaunchClock {
    /// tcq0 + c of one Q edge
    pub fn at_setup_value(&self, rising: bool) -> f64 {
        if rising {
            self.tcq0.rise + self.pushout.rise
        } else {
            self.tcq0.fall + self.pushout.fall
        }
    }

    pub fn tcq0_of(&self, rising: bool) -> f64 {
        if rising {
            self.tcq0.rise
        } else {
            self.tcq0.fall
        }
    }

    pub fn is_at_setup(&self, rising: bool) -> bool {
        if rising {
            self.at_setup.rise
        } else {
            self.at_setup.fall
        }
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PredictionFile {
    path: Vec<PathPrediction>,
}

pub fn read_predictions(file: &Path) -> Result<Vec<PathPrediction>> {
    let text = std::fs::read_to_string(file).with_context(|| format!("path predictions {}: cannot read", file.display()))?;
    parse_predictions(&text, &file.display().to_string())
}

pub fn parse_predictions(text: &str, origin: &str) -> Result<Vec<PathPrediction>> {
    let file: PredictionFile = toml::from_str(text).map_err(|e| anyhow!("path predictions {origin}: {e}"))?;
    let mut names = BTreeSet::new();
    for p in &file.path {
        if !names.insert(p.name.as_str()) {
            bail!("path predictions {origin}: path {} is predicted twice", p.name);
        }
    }
    Ok(file.path)
}

impl PathPrediction {
    /// The prediction must fit the description it is compared against.
    pub fn check(&self, path: &PathDesc) -> Result<()> {
        let name = &path.name;
        if self.name != *name {
            bail!("prediction for {} compared with path {name}", self.name);
        }
        if self.arrivals.len() != path.segments.len() {
            bail!("path {name}: {} predicted arrivals for {} segments", self.arrivals.len(), path.segments.len());
        }
        let positive = |what: &str, value: f64| -> Result<()> {
            if !(value.is_finite() && value > 0.0) {
                bail!("path {name}: predicted {what} {value} is not a positive time");
            }
            Ok(())
        };
        for a in &self.arrivals {
            positive("arrival", a.rise)?;
            positive("arrival", a.fall)?;
        }
        positive("least period", self.least_period)?;
        match (path.scheme, self.least_nonoverlap) {
            (Scheme::TwoPhase, Some(value)) if value.is_finite() => {}
            (Scheme::TwoPhase, _) => bail!("path {name}: a two-phase loop needs its predicted least nonoverlap"),
            (_, Some(_)) => bail!("path {name}: only a two-phase loop has a least nonoverlap"),
            _ => {}
        }
        match (path.scheme, self.contour_period) {
            (Scheme::FlipFlops, Some(value)) => positive("contour-pick period", value)?,
            (_, Some(_)) => bail!("path {name}: only a flip-flop path has a contour-pick period"),
            _ => {}
        }
        match (path.scheme, self.bound_period) {
            (Scheme::Mixed, Some(value)) => positive("bound period", value)?,
            (_, Some(_)) => bail!("path {name}: only a mixed path has a bound period"),
            _ => {}
        }
        match (path.scheme, &self.launch_d) {
            (Scheme::FlipFlops | Scheme::Mixed, Some(launch)) => {
                positive("launching D slew", launch.slew.rise)?;
                positive("launching D slew", launch.slew.fall)?;
                if !(launch.setup.rise.is_finite() && launch.setup.fall.is_finite()) {
                    bail!("path {name}: predicted launching setup {:?} is not a time", launch.setup);
                }
            }
            (Scheme::FlipFlops, None) => bail!("path {name}: a flip-flop path needs the slew and setup of its launching D"),
            (_, Some(_)) => bail!("path {name}: only a flip-flop path has a launching D slew and setup"),
            _ => {}
        }
        let later = if path.scheme == Scheme::FlipFlops { path.segments.len() - 1 } else { 0 };
        if self.clock_to_q.len() != later {
            bail!("path {name}: {} predicted clock-to-Q pairs, where the path has {later} launching flip-flops after the first", self.clock_to_q.len());
        }
        for launch in &self.clock_to_q {
            positive("tcq0", launch.tcq0.rise)?;
            positive("tcq0", launch.tcq0.fall)?;
            for c in [launch.pushout.rise, launch.pushout.fall] {
                if !(c.is_finite() && c >= 0.0) {
                    bail!("path {name}: predicted pushout {c} is not a time of zero or more");
                }
            }
        }
        Ok(())
    }
}

/// The calculator's prediction for one path, from the library and contours the build wrote.
pub fn calculated(library: &crate::calc::library::Library, path: &PathDesc) -> Result<PathPrediction> {
    let timing = crate::calc::search::time_path(library, path).with_context(|| format!("path {}: the calculator cannot time it", path.name))?;
    let figures = timing.figures();
    let pair = |edges: crate::calc::dcalc::Edges| Arrival { rise: edges.rise, fall: edges.fall };
    let launch_d = match path.scheme {
        Scheme::FlipFlops => {
            let charge = timing.segments[0].charge.ok_or_else(|| anyhow!("path {}: the launching flip-flop is not charged", path.name))?;
            Some(LaunchD { slew: pair(charge.d_slew), setup: pair(charge.setup) })
        }
        Scheme::Mixed => timing.segments[0].charge.map(|charge| LaunchD { slew: pair(charge.d_slew), setup: pair(charge.setup) }),
        _ => None,
    };
    let mut clock_to_q = Vec::new();
    if path.scheme == Scheme::FlipFlops {
        let at_setup = timing.later_flops_at_setup();
        if at_setup.len() + 1 != timing.segments.len() {
            bail!("path {}: the calculator gives no max-delay row at the least period for every segment", path.name);
        }
        for (segment, (rise, fall)) in timing.segments[1..].iter().zip(at_setup) {
            let charge = segment.charge.ok_or_else(|| anyhow!("path {}: a launching flip-flop is not charged", path.name))?;
            clock_to_q.push(LaunchClock { tcq0: pair(segment.timing.launch.delay), pushout: pair(charge.pushout), at_setup: AtSetup { rise, fall } });
        }
    }
    Ok(PathPrediction {
        name: path.name.clone(),
        arrivals: timing.segments.iter().map(|s| pair(s.charged_arrival())).collect(),
        least_period: figures.least_period,
        least_nonoverlap: figures.least_nonoverlap,
        contour_period: figures.contour_period,
        launch_d,
        clock_to_q,
        bound_period: timing.mixed.as_ref().and_then(|m| m.bound_period),
    })
}

// time expressions of the stimulus

/// A time in a deck: `a + cycles*tc + tn*tn + sk*sk`, with tc, tn and sk the deck's
/// parameters, so a run changes the period, the nonoverlap or the skew without a new deck.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct At {
    pub a: f64,
    pub cycles: f64,
    pub tn: i8,
    pub sk: i8,
}

/// Values of the deck's parameters in one run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Values {
    pub tc: f64,
    pub tn: f64,
    pub sk: f64,
}

impl At {
    fn new(a: f64, cycles: f64) -> At {
        At { a, cycles, tn: 0, sk: 0 }
    }

    fn plus(self, offset: f64) -> At {
        At { a: self.a + offset, ..self }
    }

    pub fn text(&self) -> String {
        let sign = |count: i8, name: &str| match count {
            0 => String::new(),
            1 => format!("+{name}"),
            -1 => format!("-{name}"),
            c => format!("{c:+}*{name}"),
        };
        format!("'{}+{}*tc{}{}'", num(self.a), self.cycles, sign(self.tn, "tn"), sign(self.sk, "sk"))
    }

    pub fn eval(&self, v: &Values) -> f64 {
        self.a + self.cycles * v.tc + self.tn as f64 * v.tn + self.sk as f64 * v.sk
    }
}

/// One ideal source: its breakpoints in order, each a time and a level in volts.
#[derive(Debug, Clone)]
pub struct Wave {
    pub source: String,
    pub node: String,
    pub start: f64,
    pub points: Vec<(At, f64)>,
}

impl Wave {
    pub(crate) fn new(source: &str, node: &str, start: f64) -> Wave {
        Wave { source: source.into(), node: node.into(), start, points: Vec::new() }
    }

    /// An edge whose ramp is centred on its 50 % point.
    pub(crate) fn edge(&mut self, at: At, ramp: f64, to: f64) {
        let from = self.points.last().map_or(self.start, |p| p.1);
        self.points.push((at.plus(-ramp / 2.0), from));
        self.points.push((at.plus(ramp / 2.0), to));
    }

    pub fn text(&self) -> String {
        let mut out = format!("{} {} 0 pwl(0 {}", self.source, self.node, num(self.start));
        for pair in self.points.chunks(2) {
            out.push_str("\n+");
            for (at, level) in pair {
                let _ = write!(out, " {} {}", at.text(), num(*level));
            }
        }
        out.push(')');
        out
    }

    /// Every breakpoint after the one before, at the values of one run.
    pub fn check_order(&self, v: &Values) -> Result<()> {
        let mut last = 0.0;
        for (at, _) in &self.points {
            let t = at.eval(v);
            if t.is_nan() || t <= last {
                bail!(
                    "source {} is out of order at tc {:.2} ps, tn {:.2} ps, sk {:.2} ps: a breakpoint at {:.3} ps follows one at {:.3} ps",
                    self.source,
                    v.tc * 1e12,
                    v.tn * 1e12,
                    v.sk * 1e12,
                    t * 1e12,
                    last * 1e12
                );
            }
            last = t;
        }
        Ok(())
    }
}

// the path as a circuit

/// A max-delay run moves the capturing clock early by the skew, a min-delay run late.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    MaxDelay,
    MinDelay,
}

impl Kind {
    pub fn shift(self, skew: f64) -> f64 {
        match self {
            Kind::MaxDelay => -skew,
            Kind::MinDelay => skew,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Kind::MaxDelay => "max",
            Kind::MinDelay => "min",
        }
    }
}

/// Pins of a sequencing element, from our own cell description.
#[derive(Debug, Clone)]
pub(crate) struct Element {
    pub(crate) clock: String,
    pub(crate) data: String,
    pub(crate) output: String,
}

/// The instance line of a sequencing element with its clock, D and Q on the given nets.
pub(crate) fn sequencer_instance(subckt: &netlist::Subckt, cells: &Path, cell: &str, label: &str, clock: &str, d: &str, q: &str) -> Result<String> {
    let pins = element(cells, cell)?;
    subckt.instance(label, |port| {
        supply_node(port).or_else(|| {
            if port == pins.clock {
                Some(clock.to_string())
            } else if port == pins.data {
                Some(d.to_string())
            } else if port == pins.output {
                Some(q.to_string())
            } else {
                None
            }
        })
    })
}

pub(crate) fn element(cells: &Path, name: &str) -> Result<Element> {
    let desc = CellDesc::load(&cells.join(format!("{name}.toml")))?;
    let (clock, data, state) = match (&desc.ff, &desc.latch) {
        (Some(ff), None) => (ff.clocked_on.clone(), ff.next_state.clone(), ff.state[0].clone()),
        (None, Some(latch)) => (latch.enable.clone(), latch.data_in.clone(), latch.state[0].clone()),
        _ => bail!("{name} is neither a flip-flop nor a latch"),
    };
    for pin in [&clock, &data] {
        if !desc.pins.iter().any(|p| p.name == *pin && p.direction == "input") {
            bail!("{name}: {pin} is not a plain input pin, and the path decks drive only a clock and D that are");
        }
    }
    let output = desc
        .pins
        .iter()
        .find(|p| p.direction == "output" && p.function.as_deref() == Some(state.as_str()))
        .ok_or_else(|| anyhow!("{name}: no output gives the state {state} itself"))?;
    Ok(Element { clock, data, output: output.name.clone() })
}

/// Output pin and sense of a stage, from our own cell description.
pub(crate) fn stage_arc(cells: &Path, cell: &str, pin: &str, ties: &BTreeMap<String, bool>) -> Result<(String, bool)> {
    let desc = CellDesc::load(&cells.join(format!("{cell}.toml")))?;
    let inputs: Vec<&str> = desc.pins.iter().filter(|p| p.direction == "input").map(|p| p.name.as_str()).collect();
    if !inputs.contains(&pin) {
        bail!("{cell} has no input {pin}");
    }
    for input in inputs.iter().filter(|p| **p != pin) {
        if !ties.contains_key(*input) {
            bail!("input {input} of {cell} is neither on the path nor tied");
        }
    }
    for tied in ties.keys() {
        if !inputs.contains(&tied.as_str()) {
            bail!("{cell} has no input {tied} to tie");
        }
    }
    let arcs: Vec<_> = desc.arcs.iter().filter(|a| a.related_pin == pin && a.timing_type == "combinational").collect();
    let [arc] = arcs.as_slice() else {
        bail!("{cell} has {} combinational arcs from {pin}, where a path stage needs one", arcs.len());
    };
    let inverting = match arc.timing_sense.as_deref() {
        Some("negative_unate") => true,
        Some("positive_unate") => false,
        other => bail!("{cell} {pin} to {} is {other:?}, so the level it passes on is not fixed", arc.pin),
    };
    Ok((arc.pin.clone(), inverting))
}

/// Node of net `j` of segment `s`: net 0 is the launching element's output, the last one
/// the capturing element's D.
pub(crate) fn net(s: usize, j: usize) -> String {
    format!("s{s}n{j}")
}

/// The circuit of one path and what the judge needs to know about it.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub scheme: Scheme,
    pub subckts: String,
    pub instances: String,
    pub wires: String,
    /// whether each segment inverts, launching output to capturing D
    pub inverting: Vec<bool>,
    /// levels of every net at the start, where the scheme sets them
    pub initial: Vec<(String, bool)>,
}

impl Circuit {
    pub fn capture_d(&self, s: usize, stages: usize) -> String {
        net(s, stages)
    }
}

pub fn circuit(spice_file: &Path, cells: &Path, path: &PathDesc) -> Result<Circuit> {
    let mut subckts = String::new();
    let mut read = BTreeMap::new();
    for name in path.cells() {
        let subckt = netlist::read(spice_file, &name)?;
        subckts.push_str(&subckt.text);
        read.insert(name, subckt);
    }
    let mut instances = String::new();
    let mut wires = String::new();
    let mut inverting = Vec::new();
    let mut senses: Vec<Vec<bool>> = Vec::new();
    let wire = |node: &str, value: f64, wires: &mut String| {
        if value > 0.0 {
            let _ = writeln!(wires, "cw_{node} {node} 0 {}", num(value));
        }
    };

    // stages of each segment
    for (s, segment) in path.segments.iter().enumerate() {
        let mut mine = Vec::new();
        for (j, stage) in segment.stages.iter().enumerate() {
            let (output, inverts) = stage_arc(cells, &stage.cell, &stage.pin, &stage.ties)
                .with_context(|| format!("path {}, segment {s}, stage {j}", path.name))?;
            mine.push(inverts);
            let line = read[&stage.cell].instance(&format!("x{s}_{j}"), |port| {
                if let Some(node) = supply_node(port) {
                    return Some(node);
                }
                if port == stage.pin {
                    return Some(net(s, j));
                }
                if port == output {
                    return Some(net(s, j + 1));
                }
                stage.ties.get(port).map(|&high| if high { "vpwr".to_string() } else { "0".to_string() })
            })?;
            let _ = writeln!(instances, "{line}");
            wire(&net(s, j + 1), stage.wire, &mut wires);
        }
        inverting.push(mine.iter().filter(|&&i| i).count() % 2 == 1);
        senses.push(mine);
    }

    // sequencing elements
    let seq = |name: &str, label: &str, clock: &str, d: String, q: String| -> Result<String> { sequencer_instance(&read[name], cells, name, label, clock, &d, &q).with_context(|| format!("path {}", path.name)) };
    let last = |s: usize| path.segments[s].stages.len();
    let mut initial = Vec::new();
    // each net of a segment at the level its driver gives, from the segment's first net
    let mut start = |s: usize, first: bool| {
        let mut level = first;
        initial.push((net(s, 0), level));
        for (j, inverts) in senses[s].iter().enumerate() {
            level ^= inverts;
            initial.push((net(s, j + 1), level));
        }
    };
    match path.scheme {
        // a mixed path is wired as a chain, each element on a clock of its own
        Scheme::FlipFlops | Scheme::Pulsed | Scheme::Mixed => {
            let count = path.segments.len();
            let _ = writeln!(instances, "{}", seq(&path.segments[0].launch.cell, "xlaunch", "ckl", "dl".into(), net(0, 0))?);
            for s in 1..count {
                let line = seq(&path.segments[s].launch.cell, &format!("xflop{}", s + 1), &clock_node(s, count), net(s - 1, last(s - 1)), net(s, 0))?;
                let _ = writeln!(instances, "{line}");
            }
            let _ = writeln!(instances, "{}", seq(&path.segments[count - 1].capture.cell, "xcapture", "ckc", net(count - 1, last(count - 1)), "qc".into())?);
            for (s, segment) in path.segments.iter().enumerate() {
                wire(&net(s, 0), segment.launch.wire, &mut wires);
            }
            wire("qc", path.segments[count - 1].capture.wire, &mut wires);
            // The launching output starts at the level its first edge launches, so nothing
            // moves on the path before the second edge and the first windows show the path's
            // own delay even where it is longer than the period. Each later flip-flop of a
            // chain starts at the level it holds until the data first reach it.
            for s in 0..count {
                start(s, inverting[..s].iter().fold(false, |level, inverts| level ^ inverts));
            }
        }
        Scheme::TwoPhase => {
            if inverting[0] == inverting[1] {
                bail!("path {}: the loop does not invert, so it holds its level instead of toggling", path.name);
            }
            let (first, second) = (&path.segments[0], &path.segments[1]);
            let _ = writeln!(instances, "{}", seq(&first.launch.cell, "xl1", "ph1", net(1, last(1)), net(0, 0))?);
            let _ = writeln!(instances, "{}", seq(&second.launch.cell, "xl2", "ph2", net(0, last(0)), net(1, 0))?);
            for (s, segment) in path.segments.iter().enumerate() {
                let other = &path.segments[1 - s].capture;
                if other.wire > 0.0 && segment.launch.wire > 0.0 && other.wire != segment.launch.wire {
                    bail!("path {}: segment {s} launches with {} F on its output and the other segment captures it with {} F", path.name, segment.launch.wire, other.wire);
                }
                wire(&net(s, 0), segment.launch.wire.max(other.wire), &mut wires);
            }
            // L1's output starts low and L2's at the level that makes L1's D low too, so
            // phase 1 first opens on the level L1 already holds and phase 2 starts the loop
            start(0, false);
            start(1, inverting[1]);
        }
    }
    Ok(Circuit { scheme: path.scheme, subckts, instances, wires, inverting, initial })
}

/// Level of segment `s`'s launching output over window `k`. The ideal D of a flip-flop or
/// pulsed path alternates so that the launching output after edge `k` is `k` mod 2, and each
/// later flip-flop of a chain passes on what the one before held a cycle earlier. The loop
/// starts so that L1's output does the same; L2 passes L1's level on through segment 0.
pub fn launch_level(circuit: &Circuit, s: usize, k: usize) -> bool {
    match circuit.scheme {
        Scheme::TwoPhase => (k % 2 == 1) ^ (s == 1 && circuit.inverting[0]),
        Scheme::FlipFlops | Scheme::Pulsed => ((k + s) % 2 == 1) ^ circuit.inverting[..s].iter().fold(false, |level, inverts| level ^ inverts),
        Scheme::Mixed => (k % 2 == 1) ^ circuit.inverting[..s].iter().fold(false, |level, inverts| level ^ inverts),
    }
}

/// The clock node of sequencing element i of a chain of `count` segments.
pub(crate) fn clock_node(i: usize, count: usize) -> String {
    match i {
        0 => "ckl".to_string(),
        i if i == count => "ckc".to_string(),
        i => format!("ck{i}"),
    }
}

/// The output of the element that captures segment s of a flip-flop or pulsed path.
fn capture_output(path: &PathDesc, s: usize) -> String {
    if s + 1 == path.segments.len() {
        "qc".to_string()
    } else {
        net(s + 1, 0)
    }
}

pub fn capture_level(circuit: &Circuit, s: usize, k: usize) -> bool {
    launch_level(circuit, s, k) ^ circuit.inverting[s]
}

/// The clock ramps: full swing of the described 20-80 % slew, as the characteriser's own.
#[derive(Debug, Clone, Copy)]
pub struct Ramps {
    pub rise: f64,
    pub fall: f64,
}

impl Ramps {
    pub fn of(conditions: &Conditions, slew: f64) -> Result<Ramps> {
        Ok(Ramps { rise: ramp::full_swing(conditions, slew, Edge::Rise)?, fall: ramp::full_swing(conditions, slew, Edge::Fall)? })
    }

    pub(crate) fn most(&self) -> f64 {
        self.rise.max(self.fall)
    }
}

/// The ideal sources of a path. Flip-flops: a clock for each flip-flop, each moved by sk from
/// the one before, so that every capturing clock is sk from its launching one, and the
/// launching D, each of whose edges comes exactly the launching flip-flop's setup before the
/// clock edge that launches it. That flip-flop then launches at its clock-to-Q at setup, as
/// the calculator charges it. Pulsed: the same with pulses of the described width, D changing
/// in the middle of the low time, so that the launching latch takes it on its clock, as the
/// calculator has it. Two-phase: phase 1 rises at each cycle's start and phase 2 half a cycle
/// later; each falls tn before the other rises, moved by sk.
pub fn waves(path: &PathDesc, ramps: Ramps, launch: Option<&LaunchRamps>, vdd: f64) -> Result<Vec<Wave>> {
    let (r, f) = (ramps.rise, ramps.fall);
    let edges = edge_count(path);
    let clock = |source: &str, node: &str, width: Option<f64>, sk: i8| {
        let mut wave = Wave::new(source, node, 0.0);
        for k in 0..edges {
            let rise = At { sk, ..At::new(T0, k as f64) };
            let fall = match width {
                Some(w) => rise.plus(w),
                None => At { sk, ..At::new(T0, k as f64 + 0.5) },
            };
            wave.edge(rise, r, vdd);
            wave.edge(fall, f, 0.0);
        }
        wave
    };
    let data = |at: &dyn Fn(usize, bool) -> At, ramps: Ramps| {
        let mut wave = Wave::new("vdl", "dl", 0.0);
        for k in 0..edges - 1 {
            let next = (k + 1) % 2 == 1;
            wave.edge(at(k, next), if next { ramps.rise } else { ramps.fall }, if next { vdd } else { 0.0 });
        }
        wave
    };
    match path.scheme {
        Scheme::FlipFlops => {
            let launch = launch.ok_or_else(|| anyhow!("path {}: a flip-flop path's launching D needs its slew and setup", path.name))?;
            let count = path.segments.len();
            let mut out: Vec<Wave> = (0..=count)
                .map(|i| {
                    let node = clock_node(i, count);
                    clock(&format!("v{node}"), &node, None, i as i8)
                })
                .collect();
            let setup = launch.setup;
            out.push(data(&|k, rising| At::new(T0 - if rising { setup.rise } else { setup.fall }, (k + 1) as f64), launch.ramps));
            Ok(out)
        }
        Scheme::Pulsed => {
            let w = path.pulse_width.unwrap_or(0.0);
            Ok(vec![clock("vckl", "ckl", Some(w), 0), clock("vckc", "ckc", Some(w), 1), data(&|k, _| At::new(T0 + w / 2.0, k as f64 + 0.5), ramps)])
        }
        Scheme::TwoPhase => {
            let mut one = Wave::new("vph1", "ph1", 0.0);
            let mut two = Wave::new("vph2", "ph2", 0.0);
            for k in 0..edges {
                let k = k as f64;
                one.edge(At::new(T0, k), r, vdd);
                one.edge(At { tn: -1, sk: 1, ..At::new(T0, k + 0.5) }, f, 0.0);
                two.edge(At::new(T0, k + 0.5), r, vdd);
                two.edge(At { tn: -1, sk: 1, ..At::new(T0, k + 1.0) }, f, 0.0);
            }
            Ok(vec![one, two])
        }
        Scheme::Mixed => super::mixed::waves(path, ramps, launch, vdd),
    }
}

/// The launching D of a flip-flop path: its ramps, and the setup of each D edge.
#[derive(Debug, Clone, Copy)]
pub struct LaunchRamps {
    pub ramps: Ramps,
    pub setup: Arrival,
}

impl LaunchRamps {
    pub fn of(conditions: &Conditions, launch: &LaunchD) -> Result<LaunchRamps> {
        Ok(LaunchRamps {
            ramps: Ramps { rise: ramp::full_swing(conditions, launch.slew.rise, Edge::Rise)?, fall: ramp::full_swing(conditions, launch.slew.fall, Edge::Fall)? },
            setup: launch.setup,
        })
    }
}

// measurements and the judge

/// How long after its rising edge a flip-flop or pulsed capture still takes D. A flip-flop or
/// pulsed path works only where each arrival comes before that, so a path slower than the
/// period never passes on data launched two cycles earlier, which has the same level.
fn capture_close(path: &PathDesc) -> f64 {
    match path.scheme {
        Scheme::Pulsed => path.pulse_width.unwrap_or(0.0),
        _ => 0.0,
    }
}

/// Vectors measured after each transient, with the outcome `out`: 1 when every window
/// works, 2 when one does not, 3 when a sampled level sits between 10 % and 90 % of vdd.
/// Flip-flop and pulsed paths: each arrival must come before the capture closes, and the
/// capturing output sampled just before the edge that follows its capture must be the
/// launched level passed through the path. Two-phase: each
/// latch output crosses mid-rail exactly once in each window of its own phase and ends it at
/// the level the loop gives, and the arrival at each capturing D does not drift.
/// Every window also gives the arrival at the capturing D, from the launching edge, and in a
/// chain the clock-to-Q of each later launching flip-flop, which is not judged here.
pub fn measures(path: &PathDesc, circuit: &Circuit, conditions: &Conditions, ramps: Ramps) -> String {
    let vdd = conditions.nom_voltage;
    let band = BAND * vdd;
    let mut out = String::from("let bad = 0\nlet mid = 0\n");
    let segments = path.segments.len();
    let skews = |count: usize| match count {
        0 => String::new(),
        1 => " + skv".to_string(),
        n => format!(" + {n}*skv"),
    };
    for s in 0..segments {
        let d = circuit.capture_d(s, path.segments[s].stages.len());
        let shift = if path.scheme == Scheme::FlipFlops { s } else { 0 };
        for k in windows(path, s) {
            let tag = format!("{s}{k}");
            let half = if path.scheme == Scheme::TwoPhase && s == 1 { 0.5 } else { 0.0 };
            let _ = writeln!(out, "let w{tag} = {} + {}*tcv{}", num(T0), k as f64 + half, skews(shift));

            // arrival at the capturing D
            let rises = capture_level(circuit, s, k);
            let (pct, word) = if rises { (conditions.input_threshold_pct_rise, "rise") } else { (conditions.input_threshold_pct_fall, "fall") };
            let _ = writeln!(out, "let ra{tag} = -1\nmeas tran ra{tag} when v({d})={} {word}=1 from=$&w{tag}", num(pct / 100.0 * vdd));
            let _ = writeln!(out, "let a{tag} = -1\nif ra{tag} gt 0\n  let a{tag} = ra{tag} - w{tag}\nend");
            if path.scheme != Scheme::TwoPhase {
                let _ = writeln!(out, "if (a{tag} le 0) or (a{tag} ge tcv + skv + {})\n  let bad = 1\nend", num(capture_close(path)));
            }

            // clock-to-Q of a later flip-flop of a chain
            if path.scheme == Scheme::FlipFlops && s > 0 {
                let rises = launch_level(circuit, s, k);
                let (pct, word) = if rises { (conditions.output_threshold_pct_rise, "rise") } else { (conditions.output_threshold_pct_fall, "fall") };
                let _ = writeln!(out, "let rc{tag} = -1\nmeas tran rc{tag} when v({})={} {word}=1 from=$&w{tag}", net(s, 0), num(pct / 100.0 * vdd));
                let _ = writeln!(out, "let c{tag} = -1\nif rc{tag} gt 0\n  let c{tag} = rc{tag} - w{tag}\nend");
            }

            // the sampled level
            let (node, sample, level) = match path.scheme {
                Scheme::TwoPhase => (net(s, 0), format!("w{tag} + tcv - {}", num(ramps.most())), launch_level(circuit, s, k)),
                _ => (capture_output(path, s), format!("{} + {}*tcv{} - {}", num(T0), k + 2, skews(shift + 1), num(ramps.most())), capture_level(circuit, s, k)),
            };
            let expected = if level { vdd } else { 0.0 };
            let _ = writeln!(out, "let u{tag} = {sample}\nlet q{tag} = -1\nmeas tran q{tag} find v({node}) at=$&u{tag}");
            let _ = writeln!(out, "if abs(q{tag} - {}) gt {}\n  let bad = 1\nend", num(expected), num(band));
            let _ = writeln!(out, "if (q{tag} gt {}) and (q{tag} lt {})\n  let mid = 1\nend", num(band), num(vdd - band));

            if path.scheme == Scheme::TwoPhase {
                for (name, cross) in [("x", 1), ("y", 2)] {
                    let _ = writeln!(
                        out,
                        "let r{name}{tag} = -1\nmeas tran r{name}{tag} when v({})={} cross={cross} from=$&w{tag}\nlet {name}{tag} = -1\nif r{name}{tag} gt 0\n  let {name}{tag} = r{name}{tag} - w{tag}\nend",
                        net(s, 0),
                        num(vdd / 2.0)
                    );
                }
                let _ = writeln!(out, "if (x{tag} le 0) or (x{tag} ge tcv)\n  let bad = 1\nend");
                let _ = writeln!(out, "if (y{tag} ge 0) and (y{tag} lt tcv)\n  let bad = 1\nend");
            }
        }
        if path.scheme == Scheme::TwoPhase {
            let (late, early) = (format!("a{s}{}", WINDOWS.end()), format!("a{s}{}", WINDOWS.end() - 2));
            let _ = writeln!(out, "if ({late} lt 0) or ({early} lt 0) or ({late} - {early} gt {})\n  let bad = 1\nend", num(DRIFT));
        }
    }
    out.push_str("let out = 1\nif bad ne 0\n  let out = 2\nend\nif mid ne 0\n  let out = 3\nend\n");
    out
}

/// The echoed fields of one run's measurements.
pub fn fields(path: &PathDesc) -> String {
    let mut names = Vec::new();
    for s in 0..path.segments.len() {
        for k in windows(path, s) {
            names.push(format!("a{s}{k}"));
            names.push(format!("q{s}{k}"));
            if path.scheme == Scheme::TwoPhase {
                names.push(format!("x{s}{k}"));
                names.push(format!("y{s}{k}"));
            }
            if path.scheme == Scheme::FlipFlops && s > 0 {
                names.push(format!("c{s}{k}"));
            }
        }
    }
    names.iter().map(|n| format!("{n}=$&{n}")).collect::<Vec<_>>().join(" ")
}

/// One run as echoed.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub values: Values,
    pub outcome: Outcome,
    /// by segment and judged window: the arrival at the capturing D (negative where none came)
    pub arrivals: Vec<Vec<f64>>,
    /// by segment and judged window: the clock-to-Q of a later flip-flop of a chain (negative
    /// where Q did not move), and nothing for other segments
    pub clock_to_q: Vec<Vec<f64>>,
}

/// Judge one echoed run as the deck did, and fail where the deck judged otherwise.
pub fn judge(path: &PathDesc, circuit: &Circuit, vdd: f64, record: &Record) -> Result<(Run, bool)> {
    let values = Values { tc: record.value("tc")?, tn: record.value("tn")?, sk: record.value("sk")? };
    let outcome = record.outcome()?;
    let band = BAND * vdd;
    let (mut bad, mut mid) = (false, false);
    let mut arrivals = Vec::new();
    let mut clock_to_q = Vec::new();
    for s in 0..path.segments.len() {
        let mut mine = Vec::new();
        let mut launches = Vec::new();
        for k in windows(path, s) {
            let tag = format!("{s}{k}");
            if path.scheme == Scheme::FlipFlops && s > 0 {
                launches.push(record.value(&format!("c{tag}"))?);
            }
            let arrival = record.value(&format!("a{tag}"))?;
            if path.scheme != Scheme::TwoPhase {
                bad |= arrival <= 0.0 || arrival >= values.tc + values.sk + capture_close(path);
            }
            mine.push(arrival);
            let q = record.value(&format!("q{tag}"))?;
            let level = if path.scheme == Scheme::TwoPhase { launch_level(circuit, s, k) } else { capture_level(circuit, s, k) };
            let expected = if level { vdd } else { 0.0 };
            bad |= (q - expected).abs() > band;
            mid |= q > band && q < vdd - band;
            if path.scheme == Scheme::TwoPhase {
                let (x, y) = (record.value(&format!("x{tag}"))?, record.value(&format!("y{tag}"))?);
                bad |= x <= 0.0 || x >= values.tc;
                bad |= y >= 0.0 && y < values.tc;
            }
        }
        if path.scheme == Scheme::TwoPhase {
            let (late, early) = (mine[mine.len() - 1], mine[mine.len() - 3]);
            bad |= late < 0.0 || early < 0.0 || late - early > DRIFT;
        }
        arrivals.push(mine);
        clock_to_q.push(launches);
    }
    let expected = verdict(mid, bad);
    if expected != outcome {
        bail!("the deck judged a run at tc {:.3} ps, tn {:.3} ps {}, where its echoed values give {}", values.tc * 1e12, values.tn * 1e12, outcome.name(), expected.name());
    }
    Ok((Run { values, outcome, arrivals, clock_to_q }, !bad))
}

// the deck

/// The runs of one path's deck, with the values each starts from.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    /// the arrivals, at the path's own period and nonoverlap, max-delay
    pub own: Values,
    /// bisection on the period, max-delay
    pub period: [f64; 2],
    pub period_values: Values,
    /// bisection on the nonoverlap, min-delay, at a long period (two-phase only)
    pub nonoverlap: Option<([f64; 2], Values)>,
    /// one run at the period the contour pick predicts, max-delay
    pub contour: Option<Values>,
    /// one run of a chain at the predicted least period, max-delay
    pub least: Option<Values>,
}

/// The least period at which every source of the scheme stays in order at a nonoverlap tn.
fn order_floor(path: &PathDesc, ramps: Ramps, launch: Option<&LaunchRamps>, tn: f64) -> f64 {
    let r = ramps.most();
    let margin = 2e-12;
    match path.scheme {
        Scheme::FlipFlops => {
            let data = launch.map_or(0.0, |l| (l.setup.rise - l.setup.fall).abs() + l.ramps.most());
            (4.0 * r + 2.0 * path.skew).max(data) + margin
        }
        Scheme::Pulsed => path.pulse_width.unwrap_or(0.0) + 2.0 * r + 2.0 * path.skew + margin,
        Scheme::TwoPhase => 2.0 * (tn.abs() + path.skew + r) + margin,
        Scheme::Mixed => super::mixed::order_floor(ramps, launch, tn),
    }
}

pub fn plan(path: &PathDesc, prediction: &PathPrediction, ramps: Ramps, launch: Option<&LaunchRamps>) -> Plan {
    let tn = path.nonoverlap.unwrap_or(0.0);
    let max = Kind::MaxDelay.shift(path.skew);
    let own = Values { tc: path.period, tn, sk: max };
    let low = (PERIOD_BRACKET[0] * prediction.least_period).max(order_floor(path, ramps, launch, tn));
    let high = (PERIOD_BRACKET[1] * prediction.least_period).max(path.period);
    let nonoverlap = prediction.least_nonoverlap.map(|least| {
        let reach = (NONOVERLAP_SHARE * least.abs()).max(NONOVERLAP_REACH);
        let bracket = [least - reach, (least + reach).max(tn)];
        let widest = bracket[0].abs().max(bracket[1].abs());
        // twice the path's own period and room for either end, so max-delay never limits it
        let tc = 2.0 * path.period + 4.0 * widest;
        (bracket, Values { tc, tn: bracket[1], sk: Kind::MinDelay.shift(path.skew) })
    });
    let contour = prediction.contour_period.map(|tc| Values { tc, tn, sk: max });
    let least = (path.scheme == Scheme::FlipFlops && path.segments.len() > 1).then_some(Values { tc: prediction.least_period, tn, sk: max });
    Plan { own, period: [low, high], period_values: Values { tc: high, tn, sk: max }, nonoverlap, contour, least }
}

/// The end of a run, past the last clock edge of every element.
pub(crate) fn stop(path: &PathDesc, values: &Values, ramps: Ramps) -> f64 {
    let shifts = if matches!(path.scheme, Scheme::FlipFlops | Scheme::Mixed) { path.segments.len() } else { 1 };
    T0 + (edge_count(path) as f64 + 0.5) * values.tc + values.tn.abs() + shifts as f64 * values.sk.abs() + 4.0 * ramps.most()
}

pub(crate) fn set(values: &Values) -> String {
    let mut out = String::new();
    for (name, value) in [("tc", values.tc), ("tn", values.tn), ("sk", values.sk)] {
        let _ = writeln!(out, "let const.{name}v = {}\nalterparam {name} = {}", num(value), num(value));
    }
    out
}

pub(crate) fn single(path: &PathDesc, kind: &str, what: &str, values: &Values, measure: &str, fields: &str, ramps: Ramps) -> String {
    format!(
        "* {what}\n{}reset\ntran {} {}\n{measure}echo \"eptick {kind} tc=$&tcv tn=$&tnv sk=$&skv out=$&out {fields}\"\ndestroy all\n",
        set(values),
        num(T_STEP),
        num(stop(path, values, ramps))
    )
}

#[allow(clippy::too_many_arguments)]
pub(crate) fn bisection(kind: &str, what: &str, var: &str, bracket: [f64; 2], start: &Values, run_kind: Kind, measure: &str, fields: &str, stop: f64, limits: &SearchLimits) -> Result<String> {
    let others: Vec<String> = ["tc", "tn", "sk"].iter().filter(|n| **n != var).map(|n| format!("{n}=$&{n}v")).collect();
    let measure = format!("let const.{var}v = st\n{measure}");
    let fields = format!("{} {fields}", others.join(" "));
    let search = Bisection {
        what,
        kind,
        edge: run_kind.name(),
        var,
        measure: &measure,
        after: "",
        pass: "out eq 1",
        fields: &fields,
        result: "found",
        guard: "1",
        predicted: None,
        wide: bracket,
        t_step: T_STEP,
        t_stop: stop,
        signed: None,
    };
    Ok(format!("* {what}\n{}{}", set(start), search::bisection(&search, limits)?))
}

pub fn deck(setting: &Setting, spice_file: &Path, cells: &Path, path: &PathDesc, prediction: &PathPrediction, limits: &SearchLimits) -> Result<(Deck, Circuit, Plan)> {
    prediction.check(path)?;
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let ramps = Ramps::of(c, path.clock_slew)?;
    if windows(path, path.segments.len() - 1).end() > &LAST_WINDOW {
        bail!("path {}: a chain of {} segments needs windows past {LAST_WINDOW}, and the deck names them by one digit", path.name, path.segments.len());
    }
    let circuit = circuit(spice_file, cells, path)?;
    let launch = prediction.launch_d.as_ref().map(|l| LaunchRamps::of(c, l)).transpose().with_context(|| format!("path {}, launching D", path.name))?;
    let plan = plan(path, prediction, ramps, launch.as_ref());
    let waves = waves(path, ramps, launch.as_ref(), vdd)?;

    // every run's sources in order at the ends of its brackets
    let mut corners = vec![plan.own, plan.period_values, Values { tc: plan.period[0], ..plan.period_values }];
    if let Some((bracket, values)) = &plan.nonoverlap {
        corners.push(Values { tn: bracket[0], ..*values });
        corners.push(Values { tn: bracket[1], ..*values });
    }
    corners.extend(plan.contour);
    corners.extend(plan.least);
    for values in &corners {
        for wave in &waves {
            wave.check_order(values).with_context(|| format!("path {}", path.name))?;
        }
    }

    let measure = measures(path, &circuit, c, ramps);
    let fields = fields(path);
    let mut runs = single(path, "own", "arrivals at the path's own period, max-delay", &plan.own, &measure, &fields, ramps);
    let period_stop = stop(path, &plan.period_values, ramps);
    runs.push_str(&bisection("period", "least period, max-delay", "tc", plan.period, &plan.period_values, Kind::MaxDelay, &measure, &fields, period_stop, limits)?);
    if let Some((bracket, values)) = &plan.nonoverlap {
        let widest = Values { tn: bracket[0].abs().max(bracket[1].abs()), ..*values };
        let text = bisection("nonoverlap", "least nonoverlap, min-delay", "tn", *bracket, values, Kind::MinDelay, &measure, &fields, stop(path, &widest, ramps), limits)?;
        runs.push_str(&text);
    }
    if let Some(values) = &plan.contour {
        runs.push_str(&single(path, "contour", "the period of the contour pick, max-delay", values, &measure, &fields, ramps));
    }
    if let Some(values) = &plan.least {
        runs.push_str(&single(path, "least", "the chain at the predicted least period, max-delay", values, &measure, &fields, ramps));
    }

    let mut sources = String::new();
    for wave in &waves {
        let _ = writeln!(sources, "{}", wave.text());
    }
    let levels: Vec<String> = circuit.initial.iter().map(|(node, high)| format!("v({node})={}", num(if *high { vdd } else { 0.0 }))).collect();
    let initial = format!(".ic {}", levels.join(" "));
    let mut saves: Vec<String> = waves.iter().map(|w| format!("v({})", w.node)).collect();
    for (s, segment) in path.segments.iter().enumerate() {
        saves.push(format!("v({})", net(s, 0)));
        saves.push(format!("v({})", net(s, segment.stages.len())));
    }
    if path.scheme != Scheme::TwoPhase {
        saves.push("v(qc)".into());
    }

    let deck = PathDeck { title: format!("path {}, {}, direct runs", path.name, path.scheme.name()), period: path.period, nonoverlap: path.nonoverlap.unwrap_or(0.0), sources, initial: initial, saves: saves.join(" "), runs };
    let text = path_deck_text(setting, vdd, (&circuit.subckts, &circuit.instances, &circuit.wires), deck)?;
    Ok((Deck { name: format!("path {}", path.name), text }, circuit, plan))
}

/// A judged run's outcome from its echoed levels: any output between the bands is unresolved,
/// else a late or wrong window keeps the old value.
pub(crate) fn verdict(mid: bool, bad: bool) -> Outcome {
    if mid {
        Outcome::Unresolved
    } else if bad {
        Outcome::Kept
    } else {
        Outcome::Captured
    }
}

/// The parts of a path deck that differ from path to path.
pub(crate) struct PathDeck {
    pub title: String,
    pub period: f64,
    pub nonoverlap: f64,
    pub sources: String,
    pub initial: String,
    pub saves: String,
    pub runs: String,
}

/// A path deck's text from the path template, with the circuit's subcircuits, instances and
/// wires.
pub(crate) fn path_deck_text(setting: &Setting, vdd: f64, circuit: (&str, &str, &str), deck: PathDeck) -> Result<String> {
    let (subckts, instances, wires) = circuit;
    let mut params = BTreeMap::new();
    params.insert("title".to_string(), deck.title);
    params.insert("models".into(), setting.models.display().to_string());
    params.insert("section".into(), setting.section.clone());
    params.insert("subckts".into(), subckts.to_string());
    params.insert("temp".into(), num(setting.conditions.nom_temperature));
    params.insert("vdd".into(), num(vdd));
    params.insert("period".into(), num(deck.period));
    params.insert("nonoverlap".into(), num(deck.nonoverlap));
    params.insert("sources".into(), deck.sources);
    params.insert("instances".into(), instances.to_string());
    params.insert("wires".into(), wires.to_string());
    params.insert("initial".into(), deck.initial);
    params.insert("saves".into(), deck.saves);
    params.insert("runs".into(), deck.runs);
    spice::guard_tran(&spice::render(spice::template("path")?, &params)?)
}

// reading a deck's output

/// A bisection replayed from its steps: the figure, and the steps it took.
pub fn replay(path: &PathDesc, circuit: &Circuit, vdd: f64, records: &[Record], kind: &str, var: &str, limits: &SearchLimits) -> Result<(f64, usize)> {
    let steps: Vec<&Record> = records.iter().filter(|r| r.kind == kind).collect();
    if steps.is_empty() {
        bail!("the deck echoed no {kind} steps");
    }
    let mut judged = BTreeMap::new();
    for (k, step) in steps.iter().enumerate() {
        judged.insert(k, judge(path, circuit, vdd, step)?.1);
    }
    let index = |r: &Record| steps.iter().position(|s| std::ptr::eq(*s, r)).expect("a step of this search");
    let results: Vec<&Record> = records.iter().filter(|r| r.kind == format!("{kind}result")).collect();
    let [result] = results.as_slice() else {
        bail!("the deck echoed {} {kind} result lines where one was expected", results.len());
    };
    match search_verdict(&steps, result, var, |r| Ok(judged[&index(r)]), |_| Ok(false), limits)? {
        Verdict::Found(value) => Ok((value, steps.len())),
        Verdict::EndsAgree => bail!("the {kind} search failed: every run from {:e} gave the same verdict", steps[0].value(var)?),
        Verdict::OutOfSteps => bail!("the {kind} search failed: it ran out of its {} steps before the bracket closed to {:e}", limits.max_steps, limits.resolution),
    }
}

/// A single run by kind: its judged run and whether it worked.
pub fn single_run(path: &PathDesc, circuit: &Circuit, vdd: f64, records: &[Record], kind: &str) -> Result<(Run, bool)> {
    let found: Vec<&Record> = records.iter().filter(|r| r.kind == kind).collect();
    let [record] = found.as_slice() else {
        bail!("the deck echoed {} {kind} runs where one was expected", found.len());
    };
    judge(path, circuit, vdd, record)
}

/// The arrivals of a run, by segment, for D rising and D falling. A flip-flop or pulsed path
/// takes the first judged window of each edge, where nothing launched earlier is still on the
/// path; a two-phase loop takes the last, where its borrowing has settled.
pub fn arrivals(path: &PathDesc, circuit: &Circuit, run: &Run) -> Result<Vec<Arrival>> {
    let mut out = Vec::new();
    for s in 0..path.segments.len() {
        let pick = |rises: bool| -> Result<f64> {
            let mut judged: Vec<usize> = windows(path, s).collect();
            if path.scheme == Scheme::TwoPhase {
                judged.reverse();
            }
            let k = judged.into_iter().find(|&k| capture_level(circuit, s, k) == rises).expect("both edges in the windows");
            let value = run.arrivals[s][k - windows(path, s).start()];
            if value <= 0.0 {
                bail!("segment {s}: capturing D did not {} in window {k}", if rises { "rise" } else { "fall" });
            }
            Ok(value)
        };
        out.push(Arrival { rise: pick(true)?, fall: pick(false)? });
    }
    Ok(out)
}

/// The clock-to-Q of each later flip-flop of a chain by Q's edge, one pair for each segment
/// after the first, from the first judged window of each edge.
pub fn clocks_to_q(path: &PathDesc, circuit: &Circuit, run: &Run) -> Result<Vec<Arrival>> {
    let mut out = Vec::new();
    for s in 1..path.segments.len() {
        let pick = |rises: bool| -> Result<f64> {
            let k = windows(path, s).find(|&k| launch_level(circuit, s, k) == rises).expect("both edges in the windows");
            let value = run.clock_to_q.get(s).and_then(|c| c.get(k - windows(path, s).start())).copied();
            match value {
                Some(value) if value > 0.0 => Ok(value),
                _ => bail!("segment {s}: the launching flip-flop's Q did not {} in window {k}", if rises { "rise" } else { "fall" }),
            }
        };
        out.push(Arrival { rise: pick(true)?, fall: pick(false)? });
    }
    Ok(out)
}

// figures and the report

#[derive(Debug, Clone, PartialEq)]
pub enum Direct {
    /// a measured time, held to the bound
    Value(f64),
    /// a single run worked
    Works,
    /// a single run did not work
    Fails(String),
    /// no figure: the deck or the search failed
    Failed(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub path: String,
    /// short name, used in the misses key
    pub key: String,
    pub what: String,
    pub predicted: f64,
    /// for a single run, whether the prediction says it works at the period `predicted`
    pub expect: Option<bool>,
    pub direct: Direct,
    pub bound: Bound,
}

impl Figure {
    /// A figure held to the 10 % bound.
    pub fn within(path: &str, key: String, what: String, predicted: f64, direct: Direct) -> Figure {
        Figure { path: path.to_string(), key, what, predicted, expect: None, direct, bound: Bound::Share(BOUND) }
    }

    /// A single run at a period, expected to work there or not.
    pub fn run(path: &str, key: &str, what: &str, period: f64, expect: bool, direct: Direct) -> Figure {
        Figure { path: path.to_string(), key: key.into(), what: what.into(), predicted: period, expect: Some(expect), direct, bound: Bound::Share(BOUND) }
    }

    /// The prediction in picoseconds, or a band's two ends.
    pub fn predicted_text(&self) -> String {
        match self.bound {
            Bound::Band { low, .. } => format!("{} to {}", ps(low), ps(self.predicted)),
            _ => ps(self.predicted),
        }
    }

    /// The error as a share of the direct figure; a band's from its nearer end, or that the
    /// figure lies inside it.
    pub fn error_text(&self, direct: f64) -> String {
        match self.bound {
            Bound::Band { low, .. } if direct >= low && direct <= self.predicted => "inside".to_string(),
            bound => format!("{:+.2} %", bound.error(self.predicted, direct) * 100.0),
        }
    }

    pub fn passed(&self) -> bool {
        if self.bound == Bound::Shown {
            return !matches!(self.direct, Direct::Failed(_));
        }
        match &self.direct {
            Direct::Value(v) => self.expect.is_none() && self.bound.holds(self.predicted, *v),
            Direct::Works => self.expect == Some(true),
            Direct::Fails(_) => self.expect == Some(false),
            Direct::Failed(_) => false,
        }
    }
}

/// One path's figures and what its deck cost.
#[derive(Debug, Clone)]
pub struct Checked {
    pub path: String,
    pub figures: Vec<Figure>,
    pub transients: usize,
    pub notes: Vec<String>,
}

pub fn figures(path: &PathDesc, prediction: &PathPrediction, circuit: &Circuit, plan: &Plan, vdd: f64, output: &Result<Vec<Record>>, limits: &SearchLimits) -> Checked {
    let name = &path.name;
    let mut figures = Vec::new();
    let mut notes = Vec::new();
    let figure = |key: String, what: String, predicted: f64, direct: Direct| Figure::within(name, key, what, predicted, direct);
    let run_figure = |key: &str, what: &str, period: f64, expect: bool, direct: Direct| Figure::run(name, key, what, period, expect, direct);
    let clock_figures = |figures: &mut Vec<Figure>, direct: &dyn Fn(usize, bool) -> Direct| {
        for (k, p) in prediction.clock_to_q.iter().enumerate() {
            let s = k + 1;
            for rising in [true, false] {
                let (edge, word) = if rising { ("rise", "rising") } else { ("fall", "falling") };
                let (what, bound) = if p.is_at_setup(rising) {
                    (format!("clock-to-Q at setup, Q {word}, segment {s}'s launch"), CLOCK_TO_Q_BOUND)
                } else {
                    (format!("clock-to-Q band check, tcq0 to tcq0 + c, Q {word}, segment {s}'s launch, D with slack"), clock_to_q_band(p.tcq0_of(rising)))
                };
                figures.push(Figure {
                    path: name.clone(),
                    key: format!("clock_to_q_{edge}_{s}"),
                    what,
                    predicted: p.at_setup_value(rising),
                    expect: None,
                    direct: direct(k, rising),
                    bound,
                });
            }
        }
    };
    let arrival_figures = |figures: &mut Vec<Figure>, direct: &dyn Fn(usize, bool) -> Direct| {
        for (s, p) in prediction.arrivals.iter().enumerate() {
            figures.push(figure(format!("arrival_rise_{s}"), format!("arrival at D rising, segment {s}"), p.rise, direct(s, true)));
            figures.push(figure(format!("arrival_fall_{s}"), format!("arrival at D falling, segment {s}"), p.fall, direct(s, false)));
        }
    };
    // the own period works where the predicted least period is no longer
    let own_expect = prediction.least_period <= plan.own.tc;
    let failed = |e: &anyhow::Error| Direct::Failed(format!("{e:#}"));
    let single_direct = |run: &Result<(Run, bool)>| match run {
        Ok((_, true)) => Direct::Works,
        Ok((run, false)) => Direct::Fails(format!("a judged window fails (outcome {})", run.outcome.name())),
        Err(e) => failed(e),
    };
    let records = match output {
        Ok(records) => records,
        Err(e) => {
            let direct = failed(e);
            arrival_figures(&mut figures, &|_, _| direct.clone());
            figures.push(run_figure("own_period", "at its own period", plan.own.tc, own_expect, direct.clone()));
            figures.push(figure("least_period".into(), "least period".into(), prediction.least_period, direct.clone()));
            if let Some(n) = prediction.least_nonoverlap {
                figures.push(figure("least_nonoverlap".into(), "least nonoverlap".into(), n, direct.clone()));
            }
            if let Some(p) = prediction.contour_period {
                figures.push(run_figure("contour_period", "at the contour-pick period", p, true, direct.clone()));
            }
            if let Some(values) = &plan.least {
                figures.push(run_figure("least_period_run", "at the predicted least period", values.tc, true, direct.clone()));
                clock_figures(&mut figures, &|_, _| direct.clone());
            }
            return Checked { path: name.clone(), figures, transients: 0, notes };
        }
    };
    let transients = records.iter().filter(|r| r.is_transient()).count();

    // A chain's arrivals come from its run at the predicted least period, because at its own
    // period every later flip-flop takes its D long before setup and launches without its
    // pushout.
    let own = single_run(path, circuit, vdd, records, "own");
    let least = plan.least.map(|_| single_run(path, circuit, vdd, records, "least"));
    let source = least.as_ref().unwrap_or(&own);
    match source.as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|(run, _)| arrivals(path, circuit, run)) {
        Ok(found) => arrival_figures(&mut figures, &|s, rising| Direct::Value(if rising { found[s].rise } else { found[s].fall })),
        Err(e) => arrival_figures(&mut figures, &|_, _| failed(&e)),
    }
    figures.push(run_figure("own_period", "at its own period", plan.own.tc, own_expect, single_direct(&own)));

    // least period
    let direct = match replay(path, circuit, vdd, records, "period", "tc", limits) {
        Ok((value, steps)) => {
            notes.push(format!("period search: {steps} transients in [{:.2}, {:.2}] ps", plan.period[0] * 1e12, plan.period[1] * 1e12));
            Direct::Value(value)
        }
        Err(e) => failed(&e),
    };
    figures.push(figure("least_period".into(), "least period".into(), prediction.least_period, direct));

    if let (Some(least), Some((bracket, values))) = (prediction.least_nonoverlap, &plan.nonoverlap) {
        let direct = match replay(path, circuit, vdd, records, "nonoverlap", "tn", limits) {
            Ok((value, steps)) => {
                notes.push(format!(
                    "nonoverlap search: {steps} transients in [{:.2}, {:.2}] ps at a period of {:.2} ps, skew {:+.2} ps on each falling phase",
                    bracket[0] * 1e12,
                    bracket[1] * 1e12,
                    values.tc * 1e12,
                    values.sk * 1e12
                ));
                Direct::Value(value)
            }
            Err(e) => failed(&e),
        };
        figures.push(figure("least_nonoverlap".into(), "least nonoverlap".into(), least, direct));
    }
    if let Some(period) = prediction.contour_period {
        figures.push(run_figure("contour_period", "at the contour-pick period", period, true, single_direct(&single_run(path, circuit, vdd, records, "contour"))));
    }

    // the chain at the predicted least period, and its later clock-to-Q
    if let (Some(values), Some(run)) = (&plan.least, &least) {
        figures.push(run_figure("least_period_run", "at the predicted least period", values.tc, true, single_direct(run)));
        notes.push(format!("one run at the predicted least period, {:.2} ps, gives the arrivals and the clock-to-Q", values.tc * 1e12));
        match run.as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|(run, _)| clocks_to_q(path, circuit, run)) {
            Ok(found) => clock_figures(&mut figures, &|k, rising| Direct::Value(if rising { found[k].rise } else { found[k].fall })),
            Err(e) => clock_figures(&mut figures, &|_, _| failed(&e)),
        }
    }
    Checked { path: name.clone(), figures, transients, notes }
}

pub(crate) fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

pub fn report(checked: &[Checked], summary: &str, wall: f64, source: &str, limits: &SearchLimits) -> String {
    let all: Vec<&Figure> = checked.iter().flat_map(|c| &c.figures).collect();
    let missed = all.iter().filter(|f| !f.passed()).count();
    let mut out = String::from("# Whole paths against direct runs\n\n");
    let _ = writeln!(
        out,
        "{} figures of {} paths compared, {missed} beyond their bound or without a figure. Predictions from {source}. {summary}, wall time {wall:.1} s.\n",
        all.len(),
        checked.len()
    );
    let _ = writeln!(out, "| path | figure | predicted ps | direct ps | error | bound | pass |\n|---|---|---|---|---|---|---|");
    for f in &all {
        let works = |yes: bool| if yes { "works" } else { "fails" };
        let predicted = match f.expect {
            Some(expect) => format!("{} at {}", works(expect), ps(f.predicted)),
            None => f.predicted_text(),
        };
        let (direct, error, bound) = match &f.direct {
            Direct::Value(v) => (ps(*v), f.error_text(*v), f.bound.text()),
            Direct::Works => ("works".into(), String::new(), "agree".into()),
            Direct::Fails(why) => (format!("fails: {why}"), String::new(), "agree".into()),
            Direct::Failed(why) => (format!("failed: {why}"), String::new(), if f.expect.is_some() { "agree".into() } else { f.bound.text() }),
        };
        let pass = if f.passed() { "yes" } else { "MISSES" };
        let _ = writeln!(out, "| {} | {} | {predicted} | {direct} | {error} | {bound} | {pass} |", f.path, f.what);
    }
    let _ = writeln!(out, "\n## Runs\n");
    let _ = writeln!(
        out,
        "Each run lasts {EDGES} cycles from set levels on every path net and judges windows {} to {}, one cycle each from \
         a launching edge. A chain of flip-flops runs one cycle more for each segment after the first, and each of its \
         segments is judged from the window its data first reach to the same last window. A flip-flop or pulsed path works \
         when, in every window, the arrival at the capturing D comes before the capturing clock's edge (the pulse's falling \
         edge for a pulsed latch), and the capturing output, sampled just before the edge after its capture, is within \
         {:.0} % of vdd of the launched level passed through the path. A two-phase loop works when each latch output \
         crosses mid-rail exactly once in each window of its phase and ends it at the level the loop gives, and the arrival \
         at each capturing D in the last window is no more than {:.1} ps later than two cycles before. The ideal D of a \
         flip-flop path changes exactly the launching flip-flop's setup before each launching clock edge, at the D slew \
         the calculator charged it at, so that it launches late by its pushout. Flip-flop and pulsed arrivals come from \
         the first window of each D edge, the loop's from the last, and a chain's from its run at the predicted least \
         period, which also gives the clock-to-Q of each later flip-flop, from its clock's 50 % point to its Q's output \
         threshold, in the first window of each Q edge. A Q edge whose D came at setup at the least period is held to \
         tcq0 + c, and one whose D came with slack to the band from tcq0 to tcq0 + c, each end widened by the same \
         bound. A run at a single period agrees when it works exactly where the \
         predicted least period is no longer than that period. A mixed path runs one cycle more for each period its data \
         take to reach the last element, with each element on a clock of its own phase. It works when, for the data of \
         every judged window, each segment's arrival comes after its launching element's edge and before its capturing \
         element closes (a latch) or samples (a flip-flop), and each capturing output, sampled just before its clock's \
         next rising edge, holds the launched level. Its arrivals come from its own period, in the first window of each \
         D edge, from the first element's edge. Each bisection starts from one bracket and stops when it \
         is narrower than {:.2} ps or after {} midpoints; a bracket whose ends agree, or that is still wider after the last \
         step, gives no figure.\n",
        WINDOWS.start(),
        WINDOWS.end(),
        BAND * 100.0,
        DRIFT * 1e12,
        limits.resolution * 1e12,
        limits.max_steps
    );
    let _ = writeln!(out, "| path | decks | transients | searches |\n|---|---|---|---|");
    for c in checked {
        let _ = writeln!(out, "| {} | 1 | {} | {} |", c.path, c.transients, c.notes.join("; "));
    }
    out
}

/// A row for each missed figure, listed in the job or not; the pending check holds the list
/// to these rows.
pub fn misses(checked: &[Checked]) -> String {
    let mut out = String::new();
    for f in checked.iter().flat_map(|c| &c.figures).filter(|f| !f.passed()) {
        let reason = match &f.direct {
            Direct::Value(v) => format!("{} ps predicted, {} ps direct, an error of {}, beyond the {} bound", f.predicted_text(), ps(*v), f.error_text(*v), f.bound.text()),
            Direct::Fails(why) => format!("predicted to work at {} ps, and the run fails: {why}", ps(f.predicted)),
            Direct::Works => format!("predicted to fail at {} ps, and the run works", ps(f.predicted)),
            Direct::Failed(why) => format!("no direct figure: {}", why.replace('\n', " ")),
        };
        let _ = writeln!(out, "miss:verify_paths:{}:{}  {reason}", f.path, f.key);
    }
    out
}

/// `eptick verify paths [JOB] PATH... [--predicted FILE | --lib FILE [--contours CSV] [--pushouts CSV]]`.
pub fn command(build: &Path, workers: usize, args: &[String]) -> Result<()> {
    let started = std::time::Instant::now();
    let mut predicted = None;
    let mut lib = None;
    let mut contours = None;
    let mut pushouts = None;
    let mut plain = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--predicted" => predicted = Some(rest.next().context("--predicted needs a file")?.clone()),
            "--lib" => lib = Some(PathBuf::from(rest.next().context("--lib needs a file")?)),
            "--contours" => contours = Some(PathBuf::from(rest.next().context("--contours needs a file")?)),
            "--pushouts" => pushouts = Some(PathBuf::from(rest.next().context("--pushouts needs a file")?)),
            other if other.starts_with("--") => bail!("eptick verify paths: unknown option {other}"),
            _ => plain.push(arg.clone()),
        }
    }
    if contours.is_some() && lib.is_none() {
        bail!("eptick verify paths: --contours needs --lib");
    }
    if pushouts.is_some() && lib.is_none() {
        bail!("eptick verify paths: --pushouts needs --lib");
    }
    // the job is the first argument unless that one is already a path description
    let job = match plain.first() {
        Some(first) if PathDesc::load(Path::new(first)).is_err() => Job::load(Path::new(&plain.remove(0)))?,
        _ => Job::parse(crate::job::DEFAULT, "the default job")?,
    };
    if plain.is_empty() {
        bail!("eptick verify paths: no path description is given");
    }
    let every = plain.iter().map(|p| PathDesc::load(Path::new(p))).collect::<Result<Vec<_>>>()?;
    // paths with a side launch run on decks of their own
    let (knees, paths): (Vec<PathDesc>, Vec<PathDesc>) = every.into_iter().partition(|p| !p.sides().is_empty());
    if let (Some(file), Some(knee)) = (&predicted, knees.first()) {
        bail!("eptick verify paths: path {} has a side launch, whose prediction comes from the calculator and not from {file}", knee.name);
    }
    let mut library_read = None;
    let (predictions, source) = match &predicted {
        Some(file) => {
            let all = read_predictions(Path::new(file))?;
            let mut mine = Vec::new();
            for path in &paths {
                let found = all.iter().find(|p| p.name == path.name).ok_or_else(|| anyhow!("{file} gives no prediction for path {}", path.name))?;
                mine.push(found.clone());
            }
            (mine, format!("the file {file}"))
        }
        None => {
            use crate::calc::library::Library;
            let library = match (&lib, &contours) {
                (Some(lib), Some(contours)) => {
                    let pushouts = pushouts.clone().unwrap_or_else(|| crate::calc::time::pushouts_beside(contours));
                    Library::load(lib, contours, &pushouts)?
                }
                (Some(lib), None) => {
                    let mut library = Library::load_without_contours(lib)?;
                    if let Some(pushouts) = &pushouts {
                        library.read_pushouts(pushouts)?;
                    }
                    library
                }
                _ => Library::load(&crate::output::library_path(build), &crate::output::contours_path(build), &crate::output::pushouts_path(build))?,
            };
            let predictions = paths.iter().map(|p| calculated(&library, p)).collect::<Result<Vec<_>>>()?;
            library_read = Some(library);
            (predictions, "the calculator".to_string())
        }
    };

    let kit = characterise::kit_paths(&job)?;
    let setting = characterise::setting(&job, &kit)?;
    let runner = Runner::new(build, workers, &kit.models)?;
    let limits = SearchLimits::default();
    let cells = Path::new("cells");
    let mut built = Vec::new();
    for (path, prediction) in paths.iter().zip(&predictions) {
        let built_deck = match path.scheme {
            Scheme::Mixed => super::mixed::deck(&setting, &kit.spice, cells, path, prediction, &limits)?,
            _ => deck(&setting, &kit.spice, cells, path, prediction, &limits)?,
        };
        built.push(built_deck);
    }
    let mut knee_built = Vec::new();
    for path in &knees {
        let library = library_read.as_ref().expect("read for the calculator's predictions");
        let pulse = super::knee::circuit(&kit.spice, cells, path)?.pulse;
        let prediction = super::knee::predicted(library, path, &pulse)?;
        let (deck, circuit, plan) = super::knee::deck(&setting, &kit.spice, cells, path, &prediction, &limits)?;
        knee_built.push((deck, circuit, plan, prediction));
    }
    let mut decks: Vec<Deck> = built.iter().map(|(d, _, _)| d.clone()).collect();
    decks.extend(knee_built.iter().map(|(d, _, _, _)| d.clone()));
    let mut outputs = runner.run(&decks);
    let knee_outputs = outputs.split_off(built.len());
    let vdd = setting.conditions.nom_voltage;
    let mut checked = Vec::new();
    for (((path, prediction), (_, circuit, plan)), output) in paths.iter().zip(&predictions).zip(&built).zip(outputs) {
        let records = output.map(|o| o.records).with_context(|| format!("path {}", path.name));
        checked.push(match path.scheme {
            Scheme::Mixed => super::mixed::figures(path, prediction, circuit, plan, vdd, &records, &limits),
            _ => figures(path, prediction, circuit, plan, vdd, &records, &limits),
        });
    }
    for ((path, (_, circuit, plan, prediction)), output) in knees.iter().zip(&knee_built).zip(knee_outputs) {
        let records = output.map(|o| o.records).with_context(|| format!("path {}", path.name));
        checked.push(super::knee::figures(path, prediction, circuit, plan, vdd, &records, &limits));
    }

    let summary = runner.summary();
    crate::budget::write(build, "verify_paths", &crate::budget::Counts::of(&runner))?;
    let wall = started.elapsed().as_secs_f64();
    let text = report(&checked, &summary, wall, &source, &limits);
    let folder = build.join("reports");
    std::fs::create_dir_all(&folder)?;
    let report_path = folder.join("verify_paths.md");
    std::fs::write(&report_path, &text).with_context(|| report_path.display().to_string())?;
    std::fs::write(folder.join("misses_verify_paths.txt"), misses(&checked))?;
    print!("{text}");
    println!("{summary}");
    let (missed, stale) = unlisted(&checked, &job.path_misses);
    if !stale.is_empty() {
        bail!("eptick verify paths: the job lists {} as misses, and they pass or were not compared; take them off the job and signoff/pending", stale.join(", "));
    }
    if !missed.is_empty() {
        bail!("eptick verify paths: {} figures beyond the bound or without a figure ({}); see {}", missed.len(), missed.join(", "), report_path.display());
    }
    Ok(())
}

/// The missed figures the job does not list, and the listed ones of the paths run that did
/// not miss.
pub fn unlisted(checked: &[Checked], listed: &[String]) -> (Vec<String>, Vec<String>) {
    let figures: Vec<&Figure> = checked.iter().flat_map(|c| &c.figures).collect();
    let key = |f: &Figure| format!("{}:{}", f.path, f.key);
    let missed = figures.iter().filter(|f| !f.passed() && !listed.contains(&key(f))).map(|f| key(f)).collect();
    // a listing of a path that was not run says nothing
    let run = |l: &str| checked.iter().any(|c| l.split(':').next() == Some(c.path.as_str()));
    let stale = listed.iter().filter(|l| run(l) && !figures.iter().any(|f| !f.passed() && key(f) == **l)).cloned().collect();
    (missed, stale)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn setting() -> Setting {
        let root = std::env::var_os("PDK_ROOT").map(std::path::PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        let kit = crate::kit::kit_paths(&root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80").expect("this test reads the kit, set PDK_ROOT");
        Setting { conditions: crate::kit::read_conditions(&kit.lib).unwrap(), models: kit.models.clone(), section: "tt".into(), constraint_load: 0.0 }
    }

    pub(crate) fn spice_file() -> std::path::PathBuf {
        let root = std::env::var_os("PDK_ROOT").map(std::path::PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        crate::kit::kit_paths(&root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80").unwrap().spice
    }

    /// A committed path with its hand prediction.
    fn committed(name: &str) -> (PathDesc, PathPrediction) {
        let path = PathDesc::load(Path::new(&format!("tests/cases/paths/{name}.toml"))).unwrap();
        let prediction = read_predictions(Path::new("tests/cases/path_predictions.toml")).unwrap().into_iter().find(|p| p.name == name).unwrap();
        prediction.check(&path).unwrap();
        (path, prediction)
    }

    fn render(path: &PathDesc, prediction: &PathPrediction) -> (String, Circuit, Plan) {
        let (deck, circuit, plan) = deck(&setting(), &spice_file(), Path::new("cells"), path, prediction, &SearchLimits::default()).unwrap();
        (deck.text, circuit, plan)
    }

    /// The breakpoints of one source in a rendered deck, each expression worked out by hand
    /// rules: a number, then terms `+B*tc`, `+tn`, `-tn`, `+sk`, `-sk`.
    fn breakpoints(deck: &str, source: &str, v: &Values) -> Vec<(f64, f64)> {
        let start = deck.find(&format!("\n{source} ")).unwrap_or_else(|| panic!("no source {source}"));
        let text = &deck[start + 1..];
        let end = text.find(')').unwrap();
        let body = text[..end].split_once("pwl(").unwrap().1.replace("\n+", " ");
        let words: Vec<&str> = body.split_whitespace().collect();
        let value = |word: &str| -> f64 {
            let word = word.trim_matches('\'');
            let (first, rest) = word.split_once("+").map(|(a, b)| (a, format!("+{b}"))).unwrap_or((word, String::new()));
            // the number may carry its own exponent sign, so the terms are split after it
            let mut total: f64 = first.parse().unwrap_or_else(|_| panic!("{word}"));
            let mut rest = rest.as_str();
            while !rest.is_empty() {
                let sign = if rest.starts_with('-') { -1.0 } else { 1.0 };
                let body = &rest[1..];
                let next = body.find(['+', '-']).unwrap_or(body.len());
                let term = &body[..next];
                total += sign
                    * match term {
                        "tn" => v.tn,
                        "sk" => v.sk,
                        t => {
                            let (count, name) = t.split_once('*').unwrap();
                            let value = match name {
                                "tc" => v.tc,
                                "sk" => v.sk,
                                other => panic!("{other} in {word}"),
                            };
                            count.parse::<f64>().unwrap() * value
                        }
                    };
                rest = &body[next..];
            }
            total
        };
        words.chunks(2).skip(1).map(|pair| (value(pair[0]), value(pair[1]))).collect()
    }

    /// 50 % points of the edges of a source, rising ones marked true.
    fn edges(points: &[(f64, f64)]) -> Vec<(f64, bool)> {
        points.chunks(2).map(|pair| ((pair[0].0 + pair[1].0) / 2.0, pair[1].1 > pair[0].1)).collect()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-16
    }

    #[test]
    fn every_committed_path_renders() {
        for name in ["ff_short", "ff_long", "ff_chain", "pulsed", "two_phase_loop"] {
            let (path, prediction) = committed(name);
            let (text, _, _) = render(&path, &prediction);
            spice::check_control(&text).unwrap();
            assert!(text.starts_with(&format!("* path {name}, ")), "{name}");
            assert_eq!(text.matches(".lib ").count(), 1, "one model load a deck");
            assert!(text.contains("\neptick done") || text.contains("echo \"eptick done\""));
        }
    }

    #[test]
    fn the_skew_moves_the_capturing_clock_by_run_kind() {
        // unequal skews, each in both places, so a swapped sign or a swapped value shows
        for (skew, other) in [(20e-12, 35e-12), (35e-12, 20e-12)] {
            let (mut path, mut prediction) = committed("ff_short");
            path.skew = skew;
            prediction.contour_period = Some(4e-10);
            let (text, _, plan) = render(&path, &prediction);
            assert_eq!(plan.own.sk, -skew);
            assert_eq!(plan.period_values.sk, -skew);
            assert_eq!(plan.contour.unwrap().sk, -skew);
            let set = format!("alterparam sk = {}", num(-skew));
            assert_eq!(text.matches(&set).count(), 3, "own, period and contour runs are max-delay:\n{set}");
            assert!(!text.contains(&format!("alterparam sk = {}", num(skew))));
            assert!(!text.contains(&format!("alterparam sk = {}", num(-other))));

            // the capturing clock rises skew early, the launching one on time
            let v = Values { tc: 1e-9, tn: 0.0, sk: -skew };
            let launch = edges(&breakpoints(&text, "vckl", &v));
            let capture = edges(&breakpoints(&text, "vckc", &v));
            assert!(close(launch[2].0, 200e-12 + 1e-9) && launch[2].1);
            assert!(close(capture[2].0, 200e-12 + 1e-9 - skew) && capture[2].1);

            // a loop: max-delay runs close each phase skew early, the min-delay search skew late
            let (mut path, prediction) = committed("two_phase_loop");
            path.skew = skew;
            let (text, _, plan) = render(&path, &prediction);
            assert_eq!(plan.own.sk, -skew);
            assert_eq!(plan.nonoverlap.unwrap().1.sk, skew);
            let min_part = &text[text.find("least nonoverlap, min-delay").unwrap()..];
            let max_part = &text[..text.find("least nonoverlap, min-delay").unwrap()];
            assert!(min_part.contains(&format!("alterparam sk = {}", num(skew))));
            assert!(!min_part.contains(&format!("alterparam sk = {}", num(-skew))));
            assert_eq!(max_part.matches(&format!("alterparam sk = {}", num(-skew))).count(), 2);
            assert!(!max_part.contains(&format!("alterparam sk = {}", num(skew))));
        }
        assert_eq!(Kind::MaxDelay.shift(20e-12), -20e-12);
        assert_eq!(Kind::MinDelay.shift(20e-12), 20e-12);
    }

    #[test]
    fn the_nonoverlap_lands_between_the_phases() {
        let (mut path, prediction) = committed("two_phase_loop");
        path.skew = 20e-12;
        let (text, _, _) = render(&path, &prediction);
        // by hand: tc 1 ns, tn 50 ps; phase 1 rises at 200 ps and falls at 200 + 500 - 50 =
        // 650 ps, phase 2 rises at 700 ps and falls at 1200 - 50 = 1150 ps
        let v = Values { tc: 1e-9, tn: 50e-12, sk: 0.0 };
        let one = edges(&breakpoints(&text, "vph1", &v));
        let two = edges(&breakpoints(&text, "vph2", &v));
        assert_eq!(one.len(), 2 * EDGES);
        for (got, (at, rise)) in one[..4].iter().zip([(200e-12, true), (650e-12, false), (1200e-12, true), (1650e-12, false)]) {
            assert!(close(got.0, at) && got.1 == rise, "phase 1 {got:?}, {at}");
        }
        for (got, (at, rise)) in two[..4].iter().zip([(700e-12, true), (1150e-12, false), (1700e-12, true), (2150e-12, false)]) {
            assert!(close(got.0, at) && got.1 == rise, "phase 2 {got:?}, {at}");
        }
        // 10 ps of 20-80 % slew is a 16.667 ps ramp centred on each 50 % point
        let points = breakpoints(&text, "vph1", &v);
        assert!((points[0].0 - 191.6667e-12).abs() < 1e-16 && (points[1].0 - 208.3333e-12).abs() < 1e-16, "{points:?}");
        // an overlap of 100 ps with the min-delay skew of 20 ps: phase 1 falls at 200 + 500 +
        // 100 + 20 = 820 ps, after phase 2 rises at 700 ps
        let v = Values { tc: 1e-9, tn: -100e-12, sk: 20e-12 };
        let one = edges(&breakpoints(&text, "vph1", &v));
        let two = edges(&breakpoints(&text, "vph2", &v));
        assert!(close(one[1].0, 820e-12) && close(two[0].0, 700e-12) && close(two[1].0, 1320e-12));
    }

    #[test]
    fn the_pulse_width_lands_on_the_falling_edges() {
        let (mut path, prediction) = committed("pulsed");
        path.skew = 15e-12;
        let (text, _, _) = render(&path, &prediction);
        // by hand: tc 1 ns, pulses 150 ps wide from 200 ps; the capturing pulse 15 ps early; D
        // changes mid-way through the low time, at 200 + (1000 + 150) / 2 = 775 ps
        let v = Values { tc: 1e-9, tn: 0.0, sk: -15e-12 };
        let launch = edges(&breakpoints(&text, "vckl", &v));
        let capture = edges(&breakpoints(&text, "vckc", &v));
        let data = edges(&breakpoints(&text, "vdl", &v));
        for (got, (at, rise)) in launch[..4].iter().zip([(200e-12, true), (350e-12, false), (1200e-12, true), (1350e-12, false)]) {
            assert!(close(got.0, at) && got.1 == rise, "launching pulse {got:?}, {at}");
        }
        for (got, (at, rise)) in capture[..2].iter().zip([(185e-12, true), (335e-12, false)]) {
            assert!(close(got.0, at) && got.1 == rise, "capturing pulse {got:?}, {at}");
        }
        assert!(close(data[0].0, 775e-12) && data[0].1 && close(data[1].0, 1775e-12) && !data[1].1, "{data:?}");
        assert_eq!(data.len(), EDGES - 1);
    }

    #[test]
    fn the_launching_d_comes_its_setup_before_each_launching_edge() {
        let (path, prediction) = committed("ff_short");
        let (text, _, _) = render(&path, &prediction);
        // by hand: setup 45 ps for D rise and 91 ps for D fall. D rises before edge 1 and falls
        // before edge 2: at tc 1 ns, 200 + 1000 - 45 = 1155 ps and 200 + 2000 - 91 = 2109 ps;
        // at tc 400 ps, 200 + 400 - 45 = 555 ps and 200 + 800 - 91 = 909 ps
        for (tc, rise, fall) in [(1e-9, 1155e-12, 2109e-12), (400e-12, 555e-12, 909e-12)] {
            let v = Values { tc, tn: 0.0, sk: -20e-12 };
            let data = edges(&breakpoints(&text, "vdl", &v));
            assert!(close(data[0].0, rise) && data[0].1 && close(data[1].0, fall) && !data[1].1, "{data:?}");
            assert!(close(data[2].0, rise + 2.0 * tc) && close(data[3].0, fall + 2.0 * tc), "{data:?}");
            assert_eq!(data.len(), EDGES - 1);
        }
        // D slews of 28 and 16 ps between 20 % and 80 % are ramps of 46.667 and 26.667 ps
        let points = breakpoints(&text, "vdl", &Values { tc: 1e-9, tn: 0.0, sk: 0.0 });
        assert!((points[1].0 - points[0].0 - 46.6667e-12).abs() < 1e-15 && (points[3].0 - points[2].0 - 26.6667e-12).abs() < 1e-15, "{points:?}");

        // no launching D, or a setup that is not a time, fails
        let (path, mut prediction) = committed("ff_short");
        prediction.launch_d = None;
        let error = format!("{:#}", deck(&setting(), &spice_file(), Path::new("cells"), &path, &prediction, &SearchLimits::default()).unwrap_err());
        assert!(error.contains("needs the slew and setup of its launching D"), "{error}");
        let (path, mut prediction) = committed("ff_short");
        prediction.launch_d.as_mut().unwrap().setup.fall = f64::NAN;
        assert!(prediction.check(&path).is_err());
        let (path, mut prediction) = committed("pulsed");
        prediction.launch_d = committed("ff_short").1.launch_d;
        assert!(prediction.check(&path).unwrap_err().to_string().contains("only a flip-flop path"));
    }

    /// ff_chain with its hand prediction: least period 331 ps, each later flip-flop's Q fall
    /// at setup at 160 + 8 ps and its Q rise in the band from 185 to 185 + 13 ps.
    fn chain() -> (PathDesc, PathPrediction) {
        committed("ff_chain")
    }

    #[test]
    fn a_chain_runs_through_every_flip_flop() {
        let (path, prediction) = chain();
        prediction.check(&path).unwrap();
        let (text, circuit, plan) = render(&path, &prediction);
        spice::check_control(&text).unwrap();
        assert_eq!(circuit.inverting, vec![false, false, false]);
        for line in [
            "xlaunch ckl dl 0 0 vpwr vpwr s0n0 sky130_fd_sc_hd__dfxtp_1",
            "xflop2 ck1 s0n2 0 0 vpwr vpwr s1n0 sky130_fd_sc_hd__dfxtp_1",
            "xflop3 ck2 s1n2 0 0 vpwr vpwr s2n0 sky130_fd_sc_hd__dfxtp_1",
            "xcapture ckc s2n2 0 0 vpwr vpwr qc sky130_fd_sc_hd__dfxtp_1",
        ] {
            assert!(text.lines().any(|l| l.trim() == line), "{line} is not in the deck");
        }
        // every flip-flop starts low, with each segment's middle net high, until the data reach it
        let ic = text.lines().find(|l| l.starts_with(".ic ")).unwrap();
        for part in ["v(s0n0)=0.000000e0", "v(s0n1)=1.800000e0", "v(s0n2)=0.000000e0", "v(s1n0)=0.000000e0", "v(s1n2)=0.000000e0", "v(s2n0)=0.000000e0", "v(s2n1)=1.800000e0"] {
            assert!(ic.contains(part), "{part} not in {ic}");
        }
        // segment s moves first in window s + 1, and every segment is judged to window 6
        assert_eq!(edge_count(&path), 8);
        assert_eq!((windows(&path, 0), windows(&path, 2)), (1..=6, 3..=6));
        // F2 holds low through window 1, rises in window 2 and falls in window 3; F3 rises in window 3
        assert!(!launch_level(&circuit, 1, 1) && launch_level(&circuit, 1, 2) && !launch_level(&circuit, 1, 3) && launch_level(&circuit, 2, 3));

        // every clock sk after the one before, so each capture is sk from its launch
        let v = Values { tc: 1e-9, tn: 0.0, sk: -20e-12 };
        for (source, shift) in [("vckl", 0.0), ("vck1", 1.0), ("vck2", 2.0), ("vckc", 3.0)] {
            let clock = edges(&breakpoints(&text, source, &v));
            assert_eq!(clock.len(), 2 * 8, "{source}");
            assert!(close(clock[2].0, 200e-12 + 1e-9 - shift * 20e-12) && clock[2].1, "{source} {clock:?}");
        }

        // one more run, at the predicted least period, and the later clock-to-Q echoed
        assert_eq!(plan.least, Some(Values { tc: 331e-12, tn: 0.0, sk: -20e-12 }));
        assert!(text.contains("* the chain at the predicted least period, max-delay"));
        assert!(text.contains("meas tran rc12 when v(s1n0)=9.000000e-1 rise=1 from=$&w12"), "F2's Q rises in window 2");
        assert!(text.contains("meas tran rc13 when v(s1n0)=9.000000e-1 fall=1 from=$&w13"), "F2's Q falls in window 3");
        assert!(text.contains("c26=$&c26") && !text.contains("c06="));
        assert!(text.contains("let w23 = 2.000000e-10 + 3*tcv + 2*skv"));
        assert!(text.contains("let u23 = 2.000000e-10 + 5*tcv + 3*skv"));
        assert!(text.contains("meas tran q13 find v(s2n0) at=$&u13"));
    }

    /// An echoed run of the chain: every segment right in every window, its arrivals 110 ps,
    /// and each later flip-flop's clock-to-Q 200 ps when Q rises and 170 ps when it falls.
    fn chain_line(kind: &str, tc: f64, extra: &str) -> String {
        let (path, prediction) = chain();
        let (_, circuit, _) = render(&path, &prediction);
        let mut fields = vec![format!("tc={tc:e}"), "tn=0".into(), "sk=-2E-11".into()];
        for s in 0..3 {
            for k in windows(&path, s) {
                let q = if capture_level(&circuit, s, k) { 1.79 } else { 0.01 };
                fields.push(format!("a{s}{k}=1.1E-10 q{s}{k}={q}"));
                if s > 0 {
                    let c = if launch_level(&circuit, s, k) { 2.0e-10 } else { 1.7e-10 };
                    fields.push(format!("c{s}{k}={c:e}"));
                }
            }
        }
        format!("eptick {kind} {extra}pass=1 out=1 {}", fields.join(" "))
    }

    /// A chain on the demo library of the calculator's tests, with two inverters in each
    /// segment but the first, which has `first` of them.
    fn demo_chain(first: usize) -> (crate::calc::library::Library, PathDesc) {
        use crate::calc::library::{parse_library, tests::{LIBRARY, PUSHOUTS}};
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        library.add_pushouts(PUSHOUTS, "demo_pushouts.csv").unwrap();
        let stages = |n: usize| vec![r#"{ cell = "inv", pin = "A", wire = 1.0e-15 }"#; n].join(", ");
        let segment = |n: usize| format!("[[segments]]\nlaunch = {{ cell = \"dff\", wire = 1.0e-15 }}\nstages = [{}]\ncapture = {{ cell = \"dff\" }}\n", stages(n));
        let text = format!("name = \"chain\"\nscheme = \"flip-flops\"\nperiod = 1.0e-9\nskew = 2.0e-11\nclock_slew = 1.0e-11\n{}{}{}", segment(first), segment(2), segment(2));
        (library, PathDesc::parse(&text, "test").unwrap())
    }

    #[test]
    fn the_calculator_names_the_q_edges_launched_from_a_d_at_setup() {
        // like segments: the worse D edge sits at setup at both later flip-flops
        let (library, path) = demo_chain(2);
        let timing = crate::calc::search::time_path(&library, &path).unwrap();
        let prediction = calculated(&library, &path).unwrap();
        prediction.check(&path).unwrap();
        let slack = timing.segments[0].setup_slack.unwrap();
        assert!((slack.rise - slack.fall).abs() > 1e-12, "{slack:?}");
        let worse = slack.rise < slack.fall;
        assert_eq!(prediction.clock_to_q.len(), 2);
        for (launch, segment) in prediction.clock_to_q.iter().zip(&timing.segments[1..]) {
            assert_eq!(launch.at_setup, AtSetup { rise: worse, fall: !worse });
            let charge = segment.charge.unwrap().pushout;
            assert_eq!((launch.tcq0.rise, launch.tcq0.fall), (segment.timing.launch.delay.rise, segment.timing.launch.delay.fall));
            assert_eq!((launch.pushout.rise, launch.pushout.fall), (charge.rise, charge.fall));
        }

        // four inverters in the first segment: it sets the least period, so the second
        // flip-flop takes its worse edge at setup, and both D edges of the third come with slack
        let (library, path) = demo_chain(4);
        let prediction = calculated(&library, &path).unwrap();
        let timing = crate::calc::search::time_path(&library, &path).unwrap();
        let worse = timing.segments[0].setup_slack.map(|s| s.rise < s.fall).unwrap();
        assert_eq!(prediction.clock_to_q[0].at_setup, AtSetup { rise: worse, fall: !worse });
        assert_eq!(prediction.clock_to_q[1].at_setup, AtSetup { rise: false, fall: false }, "{:?}", timing.setup_slacks_at_least_period());
    }

    #[test]
    fn a_chain_gives_its_later_clocks_to_q_from_the_least_period_run() {
        let (path, prediction) = chain();
        let (_, circuit, plan) = render(&path, &prediction);
        let (run, works) = judge(&path, &circuit, VDD, &records(&[chain_line("least", 331e-12, "")]).unwrap()[0]).unwrap();
        assert!(works);
        assert_eq!(run.clock_to_q[0], Vec::<f64>::new());
        assert_eq!(run.clock_to_q[2].len(), 4);
        // F2's Q rises first, in window 2, and falls in window 3
        let found = clocks_to_q(&path, &circuit, &run).unwrap();
        assert_eq!(found, vec![Arrival { rise: 2.0e-10, fall: 1.7e-10 }; 2]);

        // a missing clock-to-Q fails the judge; a Q that never moved gives no figure
        let line = chain_line("least", 331e-12, "");
        assert!(judge(&path, &circuit, VDD, &records(&[line.replace(" c13=", " cc13=")]).unwrap()[0]).is_err());
        let (stuck, _) = judge(&path, &circuit, VDD, &records(&[line.replace("c24=1.7e-10", "c24=-1")]).unwrap()[0]).unwrap();
        assert!(clocks_to_q(&path, &circuit, &stuck).unwrap_err().to_string().contains("segment 2: the launching flip-flop's Q did not fall in window 4"));

        // Q fall at setup, 168 ps predicted against 170 ps direct, is within 5 %; Q rise, 200 ps
        // direct, lies 2 ps past the band from 185 to 198 ps, inside the 10 ps it may be widened
        let lines = vec![chain_line("own", 1e-9, ""), chain_line("least", 331e-12, "")];
        let checked = figures(&path, &prediction, &circuit, &plan, VDD, &records(&lines), &SearchLimits::default());
        let clocks: Vec<&Figure> = checked.figures.iter().filter(|f| f.key.starts_with("clock_to_q")).collect();
        assert_eq!(clocks.iter().map(|f| f.key.as_str()).collect::<Vec<_>>(), ["clock_to_q_rise_1", "clock_to_q_fall_1", "clock_to_q_rise_2", "clock_to_q_fall_2"]);
        assert!(clocks.iter().all(|f| f.passed()), "{clocks:?}");
        for f in &clocks {
            let rising = f.key.contains("rise");
            assert_eq!(f.bound, if rising { clock_to_q_band(185e-12) } else { CLOCK_TO_Q_BOUND }, "{f:?}");
            assert!(close(f.predicted, if rising { 198e-12 } else { 168e-12 }), "{f:?}");
            assert_eq!(f.what.contains("band check"), rising);
        }
        // and the report names the band and gives both its ends
        let text = report(std::slice::from_ref(&checked), "", 0.0, "t", &SearchLimits::default());
        assert!(text.contains("| ff_chain | clock-to-Q band check, tcq0 to tcq0 + c, Q rising, segment 1's launch, D with slack | 185.00 to 198.00 | 200.00 | -1.00 % | band, 5 % or 2 ps past either end | yes |"), "{text}");
        assert!(text.contains("| ff_chain | clock-to-Q at setup, Q falling, segment 1's launch | 168.00 | 170.00 | -1.18 % | 5 % or 2 ps | yes |"), "{text}");
        let run = checked.figures.iter().find(|f| f.key == "least_period_run").unwrap();
        assert!(run.passed() && run.predicted == 331e-12);
        let arrival = checked.figures.iter().find(|f| f.key == "arrival_rise_2").unwrap();
        assert_eq!(arrival.direct, Direct::Value(1.1e-10));

        // a chain whose least-period run fails keeps its measured figures and misses
        let right = chain_line("least", 331e-12, "");
        let wrong = if right.contains("q26=1.79") { right.replace("q26=1.79", "q26=0.01") } else { right.replace("q26=0.01", "q26=1.79") };
        let lines = vec![chain_line("own", 1e-9, ""), wrong.replace("out=1", "out=2")];
        let checked = figures(&path, &prediction, &circuit, &plan, VDD, &records(&lines), &SearchLimits::default());
        let run = checked.figures.iter().find(|f| f.key == "least_period_run").unwrap();
        assert!(!run.passed() && matches!(run.direct, Direct::Fails(_)), "{run:?}");
        assert!(checked.figures.iter().filter(|f| f.key.starts_with("clock_to_q")).all(|f| f.passed()));
    }

    #[test]
    fn the_clock_to_q_bound_just_past_each_side() {
        // 5 % of 200 ps is 10 ps, more than 2 ps
        assert!(CLOCK_TO_Q_BOUND.holds(209.99e-12, 200e-12) && !CLOCK_TO_Q_BOUND.holds(210.01e-12, 200e-12));
        assert!(CLOCK_TO_Q_BOUND.holds(190.01e-12, 200e-12) && !CLOCK_TO_Q_BOUND.holds(189.99e-12, 200e-12));
        // 5 % of 20 ps is 1 ps, less than 2 ps
        assert!(CLOCK_TO_Q_BOUND.holds(21.99e-12, 20e-12) && !CLOCK_TO_Q_BOUND.holds(22.01e-12, 20e-12));
        assert!(CLOCK_TO_Q_BOUND.holds(18.01e-12, 20e-12) && !CLOCK_TO_Q_BOUND.holds(17.99e-12, 20e-12));
        assert_eq!(CLOCK_TO_Q_BOUND.text(), "5 % or 2 ps");

        // a band from 160 to 170 ps: 170 / 0.95 = 178.947 ps above it, 160 / 1.05 = 152.381 ps below
        let band = clock_to_q_band(160e-12);
        assert!(band.holds(170e-12, 178.94e-12) && !band.holds(170e-12, 178.96e-12));
        assert!(band.holds(170e-12, 152.39e-12) && !band.holds(170e-12, 152.37e-12));
        assert!(band.holds(170e-12, 160e-12) && band.holds(170e-12, 170e-12) && band.holds(170e-12, 165e-12));
        assert_eq!(band.error(170e-12, 165e-12), 0.0);
        let figure = Figure { path: "p".into(), key: "k".into(), what: "w".into(), predicted: 170e-12, expect: None, direct: Direct::Value(165e-12), bound: band };
        assert_eq!((figure.predicted_text().as_str(), figure.error_text(165e-12).as_str()), ("160.00 to 170.00", "inside"));
        assert_eq!((figure.error_text(150e-12).as_str(), figure.error_text(180e-12).as_str()), ("+6.67 %", "-5.56 %"));
        assert!(band.error(170e-12, 180e-12) < 0.0 && band.error(170e-12, 150e-12) > 0.0);
        // a band from 20 to 25 ps, where 2 ps is more than 5 %
        let small = clock_to_q_band(20e-12);
        assert!(small.holds(25e-12, 26.99e-12) && !small.holds(25e-12, 27.01e-12));
        assert!(small.holds(25e-12, 18.01e-12) && !small.holds(25e-12, 17.99e-12));
        assert_eq!(small.text(), "band, 5 % or 2 ps past either end");
        assert_eq!(Bound::Share(BOUND).text(), "10 %");
    }

    #[test]
    fn the_circuit_wires_the_loop_and_starts_it_as_described() {
        let (path, prediction) = committed("two_phase_loop");
        let (text, circuit, _) = render(&path, &prediction);
        assert_eq!(circuit.inverting, vec![false, true]);
        for line in [
            "xl1 s1n3 ph1 0 0 vpwr vpwr s0n0 sky130_fd_sc_hd__dlxtp_1",
            "xl2 s0n12 ph2 0 0 vpwr vpwr s1n0 sky130_fd_sc_hd__dlxtp_1",
            "x0_0 s0n0 0 0 vpwr vpwr s0n1 sky130_fd_sc_hd__inv_1",
            "x1_2 s1n2 0 0 vpwr vpwr s1n3 sky130_fd_sc_hd__inv_1",
            "cw_s1n0 s1n0 0 1.000000e-15",
        ] {
            assert!(text.lines().any(|l| l.trim() == line), "{line} is not in the deck");
        }
        // L1 low, L2 high, and each net at the level its driver gives
        let ic = text.lines().find(|l| l.starts_with(".ic ")).unwrap();
        for part in ["v(s0n0)=0.000000e0", "v(s0n1)=1.800000e0", "v(s0n12)=0.000000e0", "v(s1n0)=1.800000e0", "v(s1n3)=0.000000e0"] {
            assert!(ic.contains(part), "{part} not in {ic}");
        }
        // L1's output is k mod 2 in window k, L2's the same through a segment that does not invert
        assert!(!launch_level(&circuit, 0, 2) && launch_level(&circuit, 0, 3) && launch_level(&circuit, 1, 3));
        assert!(!capture_level(&circuit, 1, 3) && capture_level(&circuit, 0, 3));

        let (path, prediction) = committed("ff_long");
        let (text, circuit, _) = render(&path, &prediction);
        assert_eq!(circuit.inverting, vec![false]);
        assert!(text.contains("x0_0 s0n0 vpwr 0 0 vpwr vpwr s0n1 sky130_fd_sc_hd__nand2_1"));
        assert!(text.contains("xcapture ckc s0n12 0 0 vpwr vpwr qc sky130_fd_sc_hd__dfxtp_1"));
        assert!(text.contains("xlaunch ckl dl 0 0 vpwr vpwr s0n0 sky130_fd_sc_hd__dfxtp_1"));
    }

    #[test]
    fn a_loop_that_does_not_invert_is_refused() {
        let (mut path, prediction) = committed("two_phase_loop");
        path.segments[1].stages.pop();
        let error = format!("{:#}", deck(&setting(), &spice_file(), Path::new("cells"), &path, &prediction, &SearchLimits::default()).unwrap_err());
        assert!(error.contains("does not invert"), "{error}");
    }

    // the judge and the replay on echoed lines made by hand

    fn flop() -> (PathDesc, Circuit) {
        let (path, _) = committed("ff_short");
        let circuit = Circuit { scheme: Scheme::FlipFlops, subckts: String::new(), instances: String::new(), wires: String::new(), inverting: vec![true], initial: vec![] };
        (path, circuit)
    }

    const VDD: f64 = 1.8;

    /// An echoed run of the flip-flop path that works, or whose third capture keeps its level.
    fn line(kind: &str, tc: f64, works: bool, extra: &str) -> String {
        let (_, circuit) = flop();
        let mut fields = vec![format!("tc={tc:e}"), "tn=0".into(), "sk=-2E-11".into()];
        for k in WINDOWS {
            let level = capture_level(&circuit, 0, k);
            let high = level == (works || k != 3);
            let q = if high { 1.79 } else { 0.01 };
            fields.push(format!("a0{k}=1.1E-10 q0{k}={q}"));
        }
        format!("eptick {kind} {extra}pass={} out={} {}", works as u8, if works { 1 } else { 2 }, fields.join(" "))
    }

    fn records(lines: &[String]) -> Result<Vec<Record>> {
        spice::parse_output(&format!("{}\neptick done\n", lines.join("\n")))
    }

    /// A bisection on the period whose edge lies at `edge`, as the deck would echo it.
    fn search(lo: f64, hi: f64, edge: f64, steps: usize) -> Vec<String> {
        let mut lines = vec![line("period", lo, lo >= edge, "end=1 "), line("period", hi, hi >= edge, "end=1 ")];
        let (mut a, mut b) = (lo, hi);
        for _ in 0..steps {
            let m = (a + b) / 2.0;
            lines.push(line("period", m, m >= edge, "end=0 "));
            if m >= edge {
                b = m
            } else {
                a = m
            }
        }
        let closed = (b - a) <= SearchLimits::default().resolution;
        lines.push(format!("eptick periodresult edge=max ok={} lo={a:e} hi={b:e} steps={}", closed as u8, steps + 2));
        lines
    }

    fn replayed(lines: &[String]) -> Result<(f64, usize)> {
        let (path, circuit) = flop();
        replay(&path, &circuit, VDD, &records(lines)?, "period", "tc", &SearchLimits::default())
    }

    #[test]
    fn a_replay_finds_what_the_deck_found() {
        let (value, steps) = replayed(&search(200e-12, 400e-12, 309.4e-12, 10)).unwrap();
        assert!((value - 309.4e-12).abs() < 0.25e-12, "{value}");
        assert_eq!(steps, 12);
    }

    #[test]
    fn a_replay_off_the_midpoint_or_with_agreeing_ends_fails() {
        // a step the deck took as a pass where its echoed levels say it failed
        let mut off = search(200e-12, 400e-12, 309.4e-12, 10);
        let failing = off.iter().position(|l| l.contains("pass=0")).unwrap();
        off[failing] = off[failing].replace("pass=0", "pass=1");
        assert!(format!("{:#}", replayed(&off).unwrap_err()).contains("the deck took it as a pass"), "{:#}", replayed(&off).unwrap_err());

        // both ends pass, and the deck says it failed
        let mut agree = search(320e-12, 400e-12, 309.4e-12, 0);
        agree.truncate(2);
        agree.push("eptick periodresult edge=max ok=0 lo=3.2E-10 hi=4E-10 steps=2".into());
        assert!(format!("{:#}", replayed(&agree).unwrap_err()).contains("gave the same verdict"));

        // too few steps to close the bracket
        let short = search(200e-12, 400e-12, 309.4e-12, 5);
        assert!(format!("{:#}", replayed(&short).unwrap_err()).contains("ran out"));

        // the deck claims a figure its steps do not give
        let mut claimed = search(200e-12, 400e-12, 309.4e-12, 10);
        let last = claimed.len() - 1;
        claimed[last] = "eptick periodresult edge=max ok=1 lo=3.0E-10 hi=3.1E-10 steps=12".into();
        assert!(format!("{:#}", replayed(&claimed).unwrap_err()).contains("not a failing and a passing step"));
        claimed.pop();
        assert!(format!("{:#}", replayed(&claimed).unwrap_err()).contains("0 period result lines"));
    }

    #[test]
    fn a_garbled_or_missing_echoed_value_fails() {
        let (path, circuit) = flop();
        let good = line("own", 1e-9, true, "");
        assert!(judge(&path, &circuit, VDD, &records(std::slice::from_ref(&good)).unwrap()[0]).unwrap().1);
        assert!(!judge(&path, &circuit, VDD, &records(&[line("own", 1e-9, false, "")]).unwrap()[0]).unwrap().1);
        for bad in [good.replace(" q03=", " qq03="), good.replace("q03=0.01", "q03=0.0x1").replace("q03=1.79", "q03=1.7x9"), good.replace("tc=", "period=")] {
            assert!(judge(&path, &circuit, VDD, &records(std::slice::from_ref(&bad)).unwrap()[0]).is_err(), "{bad}");
        }
        // a level between the rails is unresolved, and the deck must say so
        let mid = good.replace("q01=0.01", "q01=0.9").replace("q01=1.79", "q01=0.9");
        let error = format!("{:#}", judge(&path, &circuit, VDD, &records(std::slice::from_ref(&mid)).unwrap()[0]).unwrap_err());
        assert!(error.contains("echoed values give unresolved"), "{error}");
        let (_, works) = judge(&path, &circuit, VDD, &records(&[mid.replace("out=1", "out=3")]).unwrap()[0]).unwrap();
        assert!(!works);
        // an arrival after the capturing edge fails, though every level is right
        let late = good.replace("a03=1.1E-10", "a03=9.9E-10");
        assert!(judge(&path, &circuit, VDD, &records(std::slice::from_ref(&late)).unwrap()[0]).is_err(), "the deck said it worked");
        assert!(!judge(&path, &circuit, VDD, &records(&[late.replace("out=1", "out=2")]).unwrap()[0]).unwrap().1);
        // no own run, or two
        assert!(single_run(&path, &circuit, VDD, &records(&[]).unwrap(), "own").is_err());
        assert!(single_run(&path, &circuit, VDD, &records(&[good.clone(), good.clone()]).unwrap(), "own").is_err());
        // and an echoed line ngspice cut short fails the whole output
        assert!(records(&[good.replace(" q04=", " q04")]).is_err());
    }

    #[test]
    fn arrivals_come_from_the_first_windows_of_a_flop_and_the_last_of_a_loop() {
        let (path, circuit) = flop();
        let values = Values { tc: 1e-9, tn: 0.0, sk: 0.0 };
        // ff_short inverts, so D falls in window 1 and rises in window 2
        let run = Run { values, outcome: Outcome::Captured, arrivals: vec![vec![101e-12, 102e-12, 103e-12, 104e-12]], clock_to_q: vec![] };
        assert_eq!(arrivals(&path, &circuit, &run).unwrap(), vec![Arrival { rise: 102e-12, fall: 101e-12 }]);
        let run = Run { values, outcome: Outcome::Captured, arrivals: vec![vec![104e-12, 103e-12, 102e-12, 101e-12]], clock_to_q: vec![] };
        assert_eq!(arrivals(&path, &circuit, &run).unwrap(), vec![Arrival { rise: 103e-12, fall: 104e-12 }]);
        let run = Run { values, outcome: Outcome::Captured, arrivals: vec![vec![101e-12, -1.0, 103e-12, 104e-12]], clock_to_q: vec![] };
        assert!(arrivals(&path, &circuit, &run).unwrap_err().to_string().contains("did not rise in window 2"));

        // the loop: segment 0 does not invert and segment 1 does
        let (path, _) = committed("two_phase_loop");
        let circuit = Circuit { scheme: Scheme::TwoPhase, subckts: String::new(), instances: String::new(), wires: String::new(), inverting: vec![false, true], initial: vec![] };
        let run = Run { values, outcome: Outcome::Captured, arrivals: vec![vec![1e-12, 2e-12, 3e-12, 4e-12], vec![5e-12, 6e-12, 7e-12, 8e-12]], clock_to_q: vec![] };
        assert_eq!(arrivals(&path, &circuit, &run).unwrap(), vec![Arrival { rise: 3e-12, fall: 4e-12 }, Arrival { rise: 8e-12, fall: 7e-12 }]);
    }

    #[test]
    fn a_failed_deck_gives_no_figure_and_fails() {
        let (path, prediction) = committed("two_phase_loop");
        let circuit = Circuit { scheme: Scheme::TwoPhase, subckts: String::new(), instances: String::new(), wires: String::new(), inverting: vec![false, true], initial: vec![] };
        let plan = plan(&path, &prediction, Ramps { rise: 16.7e-12, fall: 16.7e-12 }, None);
        let output: Result<Vec<Record>> = Err(anyhow!("ngspice reported an error on output line 3"));
        let checked = figures(&path, &prediction, &circuit, &plan, VDD, &output, &SearchLimits::default());
        // four arrivals, the own period, the least period and the least nonoverlap
        assert_eq!(checked.figures.len(), 7);
        assert!(checked.figures.iter().all(|f| !f.passed() && matches!(f.direct, Direct::Failed(_))));
        assert_eq!(misses(&[checked]).lines().count(), 7);

        // a deck that finished without its own run still reports the searches it echoed
        let checked = figures(&path, &prediction, &circuit, &plan, VDD, &Ok(vec![]), &SearchLimits::default());
        assert!(checked.figures.iter().all(|f| !f.passed()));
        let least = checked.figures.iter().find(|f| f.key == "least_period").unwrap();
        assert!(matches!(&least.direct, Direct::Failed(why) if why.contains("no period steps")), "{:?}", least.direct);
    }

    #[test]
    fn the_bound_just_past_each_side() {
        assert!(within_bound(109.99e-12, 100e-12));
        assert!(!within_bound(110.01e-12, 100e-12));
        assert!(within_bound(90.01e-12, 100e-12));
        assert!(!within_bound(89.99e-12, 100e-12));
        // a nonoverlap is negative where the phases overlap
        assert!(within_bound(-109.99e-12, -100e-12));
        assert!(!within_bound(-110.01e-12, -100e-12));
        assert!(!within_bound(-89.99e-12, -100e-12));
    }

    #[test]
    fn a_single_run_agrees_only_where_the_prediction_says_so() {
        let figure = |expect: Option<bool>, direct: Direct| Figure { path: "p".into(), key: "k".into(), what: "w".into(), predicted: 1e-9, expect, direct, bound: Bound::Share(BOUND) };
        assert!(figure(Some(true), Direct::Works).passed());
        assert!(!figure(Some(true), Direct::Fails("x".into())).passed());
        assert!(figure(Some(false), Direct::Fails("x".into())).passed());
        assert!(!figure(Some(false), Direct::Works).passed());
        assert!(!figure(Some(false), Direct::Failed("x".into())).passed());
        assert!(!figure(None, Direct::Failed("x".into())).passed());
        assert!(figure(None, Direct::Value(1.05e-9)).passed());
        let text = misses(&[Checked { path: "p".into(), figures: vec![figure(Some(true), Direct::Fails("late".into())), figure(None, Direct::Value(1.2e-9))], transients: 1, notes: vec![] }]);
        assert_eq!(text.lines().count(), 2, "{text}");
        assert!(text.starts_with("miss:verify_paths:p:k  predicted to work at 1000.00 ps, and the run fails: late"), "{text}");
        assert!(!crate::pending::is_accuracy("miss:verify_paths:p:k"));
    }

    #[test]
    fn predictions_that_do_not_fit_fail() {
        let (path, good) = committed("two_phase_loop");
        good.check(&path).unwrap();
        let mut none = good.clone();
        none.least_nonoverlap = None;
        assert!(none.check(&path).unwrap_err().to_string().contains("least nonoverlap"));
        let mut one = good.clone();
        one.arrivals.pop();
        assert!(one.check(&path).unwrap_err().to_string().contains("1 predicted arrivals for 2 segments"));
        let mut contour = good.clone();
        contour.contour_period = Some(1e-9);
        assert!(contour.check(&path).is_err());
        let mut negative = good;
        negative.least_period = -1e-9;
        assert!(negative.check(&path).is_err());

        let text = std::fs::read_to_string("tests/cases/path_predictions.toml").unwrap();
        assert!(parse_predictions(&text.replace("least_period = 3.17e-10", ""), "t").unwrap_err().to_string().contains("least_period"));
        assert!(parse_predictions(&text.replace("least_period = 3.17e-10", "least_period = \"soon\""), "t").is_err());
        assert!(parse_predictions(&text.replace("contour_period", "contour_periods"), "t").is_err());
        assert!(parse_predictions(&text.replace("\"ff_long\"", "\"ff_short\""), "t").unwrap_err().to_string().contains("twice"));
        assert!(read_predictions(Path::new("tests/cases/nokit_predictions.toml")).unwrap_err().to_string().contains("cannot read"));

        // a chain's clock-to-Q says which Q edge comes from a D at setup, and nothing may be
        // missing or garbled
        let at = ", at_setup = { rise = false, fall = true }";
        assert!(text.contains(at));
        assert!(parse_predictions(&text.replace(at, ""), "t").unwrap_err().to_string().contains("at_setup"));
        assert!(parse_predictions(&text.replace("rise = false, fall = true", "rise = false"), "t").unwrap_err().to_string().contains("fall"));
        assert!(parse_predictions(&text.replace("rise = false, fall = true", "rise = false, fall = \"yes\""), "t").is_err());
        assert!(parse_predictions(&text.replace("rise = false, fall = true", "rise = false, fall = true, both = false"), "t").is_err());
        assert!(parse_predictions(&text.replace("pushout = {", "c = {"), "t").is_err());
        assert!(parse_predictions(&text.replace("tcq0 = { rise = 1.85e-10, fall = 1.60e-10 }, ", ""), "t").unwrap_err().to_string().contains("tcq0"));
        let (chain, good) = committed("ff_chain");
        assert_eq!(good.clock_to_q[1].at_setup, AtSetup { rise: false, fall: true });
        let mut negative = good.clone();
        negative.clock_to_q[0].pushout.rise = -1e-12;
        assert!(negative.check(&chain).unwrap_err().to_string().contains("pushout"));
        let mut zero = good.clone();
        zero.clock_to_q[1].tcq0.fall = 0.0;
        assert!(zero.check(&chain).unwrap_err().to_string().contains("tcq0"));
        let mut short = good;
        short.clock_to_q.pop();
        assert!(short.check(&chain).unwrap_err().to_string().contains("1 predicted clock-to-Q pairs"));
        let (flop, mut none) = committed("ff_short");
        none.launch_d = None;
        assert!(none.check(&flop).unwrap_err().to_string().contains("launching D"));
    }

    #[test]
    fn listed_misses_do_not_fail_and_stale_listings_do() {
        let figure = |key: &str, predicted: f64, direct: f64| Figure { path: "p".into(), key: key.into(), what: key.into(), predicted, expect: None, direct: Direct::Value(direct), bound: Bound::Share(BOUND) };
        // 12 % off misses, 1 % off passes
        let checked = vec![Checked { path: "p".into(), figures: vec![figure("a", 112.0, 100.0), figure("b", 101.0, 100.0)], transients: 0, notes: vec![] }];
        assert_eq!(unlisted(&checked, &[]), (vec!["p:a".to_string()], vec![]));
        assert_eq!(unlisted(&checked, &["p:a".to_string()]), (vec![], vec![]));
        assert_eq!(unlisted(&checked, &["p:a".to_string(), "p:b".to_string(), "q:a".to_string()]), (vec![], vec!["p:b".to_string()]));
    }

}
