//! A flip-flop path with a side launch against a direct run. The slow launch's edge starts a
//! pulse on the capturing D before the capturing clock edge, and the fast launch's edge, sent
//! at that same launching edge, ends it after; with the capturing clock late by the path's
//! capture delay, every other cycle D carries the pulse of one of the capturing flip-flop's
//! contours. A bisection on the period then moves only the pulse's setup, at the hold the
//! path gives, and finds the direct least period that the contour pick predicts.

use super::paths::{self, Arrival, At, Bound, Checked, Direct, Figure, LaunchD, LaunchRamps, Ramps, Values, Wave, BAND, BOUND, EDGES, PERIOD_BRACKET, T0, T_STEP};
use crate::calc::function::evaluate;
use crate::calc::path::PathDesc;
use crate::calc::search::PickOutcome;
use crate::cell::CellDesc;
use crate::characterise::search::{search_verdict, SearchLimits, Verdict};
use crate::characterise::Setting;
use crate::model::Conditions;
use crate::netlist::{self, supply_node};
use crate::spice::{num, Deck, Record};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Capturing edges judged. The first pulse reaches the capture at edge 2, and the last
/// launching edge still ends the pulse of capture 5.
pub const CAPTURES: std::ops::RangeInclusive<usize> = 2..=EDGES - 1;

/// What the calculator predicts for a path with a side launch. Seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct KneePrediction {
    pub name: String,
    /// the D edge that starts the pulse the circuit carries, rising or not
    pub leading_rises: bool,
    /// the contour pick's least period and the one of the independent setup and hold
    pub pick_period: f64,
    pub independent_period: f64,
    /// of the pulse's D edge: the hold the path gives, and the chosen and independent pairs
    pub available_hold: f64,
    pub chosen: (f64, f64),
    pub independent: (f64, f64),
    /// the main and the side launching flip-flops' D slews and setups
    pub launch: LaunchD,
    pub side: LaunchD,
}

/// The levels of the two inputs of the stage where the paths meet over one pulse: the main
/// input goes from `main.0` to `main.1` before the capturing edge, the side input from
/// `side.0` to `side.1` after it, and D goes from `d` to `!d` and back.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub main: (bool, bool),
    pub side: (bool, bool),
    pub d: bool,
}

/// The pulse a two-input stage gives when its main input moves first and its side input
/// second, each once a cycle. The stage's output must not move again when the main input
/// returns late in the next cycle, or when the side input returns early in the one after, so
/// that every other capture sees a plain level.
pub fn pulse(function: &str, main_pin: &str, side_pin: &str) -> Result<Pulse> {
    let at = |a: bool, b: bool| -> Result<bool> {
        let levels: BTreeMap<String, bool> = [(main_pin.to_string(), a), (side_pin.to_string(), b)].into_iter().collect();
        evaluate(function, &levels)
    };
    let mut found = Vec::new();
    for a in [false, true] {
        for b in [false, true] {
            let (before, lead, after) = (at(a, !b)?, at(!a, !b)?, at(!a, b)?);
            // the main input's return late in the next cycle
            let quiet = at(a, b)? == before;
            if lead != before && after == before && quiet {
                found.push(Pulse { main: (a, !a), side: (!b, b), d: before });
            }
        }
    }
    match found.as_slice() {
        [one] => Ok(*one),
        [] => bail!("{function} gives no single pulse with {main_pin} moving before the clock and {side_pin} after it"),
        _ => bail!("{function} gives {} pulses with {main_pin} before the clock and {side_pin} after it, where the run needs one", found.len()),
    }
}

impl Pulse {
    /// The level of the main and of the side input over window k. Pulses reach the capture at
    /// its even edges, so the main input takes its pulse level in odd windows and the side
    /// input its ending level in even ones.
    pub fn inputs(&self, k: usize) -> (bool, bool) {
        let odd = k % 2 == 1;
        (if odd { self.main.1 } else { self.main.0 }, if odd { self.side.0 } else { self.side.1 })
    }

    /// The level captured at capturing edge m: the pulse's at even edges, the plain level
    /// at odd ones.
    pub fn captured(&self, m: usize) -> bool {
        if m % 2 == 0 {
            !self.d
        } else {
            self.d
        }
    }
}

/// The calculator's prediction for a path with a side launch, of the pulse its last stage
/// carries.
pub fn predicted(library: &crate::calc::library::Library, path: &PathDesc, pulse: &Pulse) -> Result<KneePrediction> {
    let name = &path.name;
    let timing = crate::calc::search::time_path(library, path).with_context(|| format!("path {name}: the calculator cannot time it"))?;
    let PickOutcome::Picked(pick) = &timing.pick else {
        bail!("path {name}: the calculator made no contour pick ({:?}), so there is nothing to compare at the knee", timing.pick);
    };
    let leading_rises = !pulse.d;
    let edge = pick.edges.iter().find(|e| e.rising == leading_rises).ok_or_else(|| anyhow!("path {name}: no pick for the pulse's D edge"))?;
    let segment = &timing.segments[0];
    let [side] = segment.sides.as_slice() else {
        bail!("path {name}: {} side launches, where the direct run takes one", segment.sides.len());
    };
    let launch_d = |s: &crate::calc::search::SegmentResult| -> Result<LaunchD> {
        let charge = s.charge.ok_or_else(|| anyhow!("path {name}: a launching flip-flop is not charged"))?;
        Ok(LaunchD { slew: Arrival { rise: charge.d_slew.rise, fall: charge.d_slew.fall }, setup: Arrival { rise: charge.setup.rise, fall: charge.setup.fall } })
    };
    Ok(KneePrediction {
        name: name.clone(),
        leading_rises,
        pick_period: pick.period,
        independent_period: timing.least_period,
        available_hold: edge.available_hold,
        chosen: (edge.chosen.setup, edge.chosen.hold),
        independent: edge.independent,
        launch: launch_d(segment)?,
        side: launch_d(side)?,
    })
}

// the circuit

/// Node of net j of the main path (0 the main launch's Q, the last the capturing D) and of
/// the side path (0 the side launch's Q, the last the joined stage's side input).
fn main_net(j: usize) -> String {
    format!("s0n{j}")
}

fn side_net(j: usize) -> String {
    format!("t0n{j}")
}

/// The circuit and the levels the sources give it.
#[derive(Debug, Clone)]
pub struct KneeCircuit {
    pub subckts: String,
    pub instances: String,
    pub wires: String,
    pub initial: Vec<(String, bool)>,
    pub pulse: Pulse,
    /// whether the stages before the joined one invert, main and side
    pub main_inverts: bool,
    pub side_inverts: bool,
    pub capture_d: String,
}

impl KneeCircuit {
    /// The main and the side launching flip-flops' Q over window k.
    pub fn launch_levels(&self, k: usize) -> (bool, bool) {
        let (a, b) = self.pulse.inputs(k);
        (a ^ self.main_inverts, b ^ self.side_inverts)
    }
}

pub fn circuit(spice_file: &Path, cells: &Path, path: &PathDesc) -> Result<KneeCircuit> {
    let name = &path.name;
    let segment = &path.segments[0];
    let [side] = path.sides() else {
        bail!("path {name}: {} side launches, where the direct run takes one", path.sides().len());
    };
    let last = segment.stages.len() - 1;
    let joined = &segment.stages[last];
    if !joined.ties.is_empty() {
        bail!("path {name}: the stage where the paths meet has ties, and the direct run takes a two-input stage");
    }
    let desc = CellDesc::load(&cells.join(format!("{}.toml", joined.cell)))?;
    let inputs: Vec<&str> = desc.pins.iter().filter(|p| p.direction == "input").map(|p| p.name.as_str()).collect();
    if inputs.len() != 2 || !inputs.contains(&joined.pin.as_str()) || !inputs.contains(&side.pin.as_str()) {
        bail!("path {name}: {} has inputs {inputs:?}, where the run needs exactly {} and {}", joined.cell, joined.pin, side.pin);
    }
    let output = desc.pins.iter().find(|p| p.direction == "output").ok_or_else(|| anyhow!("{} has no output", joined.cell))?;
    let function = output.function.as_deref().ok_or_else(|| anyhow!("{} output {} states no function", joined.cell, output.name))?;
    let pulse = pulse(function, &joined.pin, &side.pin).with_context(|| format!("path {name}"))?;

    let mut cells_used = path.cells();
    cells_used.sort();
    let mut subckts = String::new();
    let mut read = BTreeMap::new();
    for cell in cells_used {
        let subckt = netlist::read(spice_file, &cell)?;
        subckts.push_str(&subckt.text);
        read.insert(cell, subckt);
    }
    let mut instances = String::new();
    let mut wires = String::new();
    let wire = |node: &str, value: f64, wires: &mut String| {
        if value > 0.0 {
            let _ = writeln!(wires, "cw_{node} {node} 0 {}", num(value));
        }
    };

    // plain stages of either path, each with its sense
    let chain = |prefix: &str, stages: &[crate::calc::path::Stage], net: &dyn Fn(usize) -> String, instances: &mut String, wires: &mut String| -> Result<Vec<bool>> {
        let mut senses = Vec::new();
        for (j, stage) in stages.iter().enumerate() {
            let (out, inverts) = paths::stage_arc(cells, &stage.cell, &stage.pin, &stage.ties).with_context(|| format!("path {name}, {prefix} stage {j}"))?;
            senses.push(inverts);
            let line = read[&stage.cell].instance(&format!("x{prefix}_{j}"), |port| {
                if let Some(node) = supply_node(port) {
                    return Some(node);
                }
                if port == stage.pin {
                    return Some(net(j));
                }
                if port == out {
                    return Some(net(j + 1));
                }
                stage.ties.get(port).map(|&high| if high { "vpwr".to_string() } else { "0".to_string() })
            })?;
            let _ = writeln!(instances, "{line}");
            wire(&net(j + 1), stage.wire, wires);
        }
        Ok(senses)
    };
    let main_senses = chain("0", &segment.stages[..last], &main_net, &mut instances, &mut wires)?;
    let side_senses = chain("side", &side.stages, &side_net, &mut instances, &mut wires)?;

    // the stage where the paths meet
    let (a, b, y) = (main_net(last), side_net(side.stages.len()), main_net(last + 1));
    let line = read[&joined.cell].instance(&format!("x0_{last}"), |port| {
        supply_node(port).or_else(|| {
            if port == joined.pin {
                Some(a.clone())
            } else if port == side.pin {
                Some(b.clone())
            } else if port == output.name {
                Some(y.clone())
            } else {
                None
            }
        })
    })?;
    let _ = writeln!(instances, "{line}");
    wire(&y, joined.wire, &mut wires);

    // flip-flops
    let flop = |cell: &str, label: &str, clock: &str, d: &str, q: &str| -> Result<String> { paths::sequencer_instance(&read[cell], cells, cell, label, clock, d, q).with_context(|| format!("path {name}")) };
    let _ = writeln!(instances, "{}", flop(&segment.launch.cell, "xlaunch", "ckl", "dl", &main_net(0))?);
    let _ = writeln!(instances, "{}", flop(&side.launch.cell, "xside", "ckl", "ds", &side_net(0))?);
    let _ = writeln!(instances, "{}", flop(&segment.capture.cell, "xcapture", "ckc", &y, "qc")?);
    wire(&main_net(0), segment.launch.wire, &mut wires);
    wire(&side_net(0), side.launch.wire, &mut wires);

    // every net at its level in window 0
    let parity = |senses: &[bool]| senses.iter().fold(false, |level, inverts| level ^ inverts);
    let (main_inverts, side_inverts) = (parity(&main_senses), parity(&side_senses));
    let (a0, b0) = pulse.inputs(0);
    let mut initial = Vec::new();
    for (net, senses, end) in [(&main_net as &dyn Fn(usize) -> String, &main_senses, a0), (&side_net, &side_senses, b0)] {
        let mut level = end ^ parity(senses);
        initial.push((net(0), level));
        for (j, inverts) in senses.iter().enumerate() {
            level ^= inverts;
            initial.push((net(j + 1), level));
        }
    }
    initial.push((y.clone(), pulse.d));
    Ok(KneeCircuit { subckts, instances, wires, initial, pulse, main_inverts, side_inverts, capture_d: y })
}

// sources

/// The clocks, the capturing one late by the capture delay, and the two launching D. The main
/// launch's D comes exactly its setup before the clock edge that launches it, so it launches
/// `c` late, as the max-delay row charges it. The side launch gives the hold, whose row takes
/// tccq, so its D comes half a period early and it launches at tcq0.
pub fn waves(path: &PathDesc, circuit: &KneeCircuit, ramps: Ramps, main: &LaunchRamps, side: &LaunchRamps, vdd: f64) -> Vec<Wave> {
    let clock = |source: &str, node: &str, delay: f64| {
        let mut wave = Wave::new(source, node, 0.0);
        for k in 0..EDGES {
            wave.edge(At { a: T0 + delay, cycles: k as f64, tn: 0, sk: 0 }, ramps.rise, vdd);
            wave.edge(At { a: T0 + delay, cycles: k as f64 + 0.5, tn: 0, sk: 0 }, ramps.fall, 0.0);
        }
        wave
    };
    let level = |k: usize, of_main: bool| {
        let (a, b) = circuit.launch_levels(k);
        if of_main {
            a
        } else {
            b
        }
    };
    let data = |source: &str, node: &str, launch: &LaunchRamps, of_main: bool| {
        let start = level(0, of_main);
        let mut wave = Wave::new(source, node, if start { vdd } else { 0.0 });
        let mut now = start;
        for k in 1..EDGES {
            let next = level(k, of_main);
            if next == now {
                continue;
            }
            let (setup, ramp) = if next { (launch.setup.rise, launch.ramps.rise) } else { (launch.setup.fall, launch.ramps.fall) };
            let at = if of_main { At { a: T0 - setup, cycles: k as f64, tn: 0, sk: 0 } } else { At { a: T0, cycles: k as f64 - 0.5, tn: 0, sk: 0 } };
            wave.edge(at, ramp, if next { vdd } else { 0.0 });
            now = next;
        }
        wave
    };
    vec![clock("vckl", "ckl", 0.0), clock("vckc", "ckc", path.capture_delay), data("vdl", "dl", main, true), data("vds", "ds", side, false)]
}

// measurements and the judge

/// Vectors measured after each transient, with the outcome `out`: 1 when every judged
/// capture holds its level, 2 when one does not or a pulse lacks an edge, 3 when a sampled
/// level sits between 10 % and 90 % of vdd. Each capture's output is sampled just before the
/// next capturing edge. At each pulse the deck also gives the times of D's two edges and of
/// the capture's output edge.
pub fn measures(path: &PathDesc, circuit: &KneeCircuit, conditions: &Conditions, ramps: Ramps) -> String {
    let vdd = conditions.nom_voltage;
    let band = BAND * vdd;
    let pulse = circuit.pulse;
    let word = |rises: bool| if rises { "rise" } else { "fall" };
    let input = |rises: bool| if rises { conditions.input_threshold_pct_rise } else { conditions.input_threshold_pct_fall } / 100.0 * vdd;
    let output = |rises: bool| if rises { conditions.output_threshold_pct_rise } else { conditions.output_threshold_pct_fall } / 100.0 * vdd;
    let d = &circuit.capture_d;
    let mut out = String::from("let bad = 0\nlet mid = 0\n");
    for m in CAPTURES {
        let _ = writeln!(out, "let w{m} = {} + {m}*tcv", num(T0 + path.capture_delay));

        // the pulse's edges and the capture's output edge
        if m % 2 == 0 {
            let lead = !pulse.d;
            let _ = writeln!(out, "let g{m} = w{m} - tcv\nlet re{m} = -1\nmeas tran re{m} when v({d})={} {}=1 from=$&g{m}", num(input(lead)), word(lead));
            let _ = writeln!(out, "let f{m} = g{m}\nif re{m} gt 0\n  let f{m} = re{m}\nend");
            let _ = writeln!(out, "let rt{m} = -1\nmeas tran rt{m} when v({d})={} {}=1 from=$&f{m}", num(input(!lead)), word(!lead));
            let _ = writeln!(out, "let rc{m} = -1\nmeas tran rc{m} when v(qc)={} {}=1 from=$&w{m}", num(output(lead)), word(lead));
            let _ = writeln!(out, "if (re{m} le 0) or (rt{m} le 0)\n  let bad = 1\nend");
        }

        // the captured level
        let expected = if pulse.captured(m) { vdd } else { 0.0 };
        let _ = writeln!(out, "let u{m} = w{m} + tcv - {}\nlet q{m} = -1\nmeas tran q{m} find v(qc) at=$&u{m}", num(ramps.rise.max(ramps.fall)));
        let _ = writeln!(out, "if abs(q{m} - {}) gt {}\n  let bad = 1\nend", num(expected), num(band));
        let _ = writeln!(out, "if (q{m} gt {}) and (q{m} lt {})\n  let mid = 1\nend", num(band), num(vdd - band));
    }
    out.push_str("let out = 1\nif bad ne 0\n  let out = 2\nend\nif mid ne 0\n  let out = 3\nend\n");
    out
}

/// The echoed fields of one run.
pub fn fields() -> String {
    let mut names = Vec::new();
    for m in CAPTURES {
        names.push(format!("q{m}"));
        if m % 2 == 0 {
            names.extend([format!("re{m}"), format!("rt{m}"), format!("rc{m}")]);
        }
    }
    names.iter().map(|n| format!("{n}=$&{n}")).collect::<Vec<_>>().join(" ")
}

/// One judged run: its period, whether it worked, and at each pulse the setup and hold of
/// D's edges and the capture's clock-to-Q (negative where an edge did not come).
#[derive(Debug, Clone, PartialEq)]
pub struct KneeRun {
    pub tc: f64,
    pub works: bool,
    pub pulses: Vec<PulseTimes>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PulseTimes {
    pub capture: usize,
    pub setup: Option<f64>,
    pub hold: Option<f64>,
    pub clock_to_q: Option<f64>,
}

/// Judge one echoed run as the deck did, and fail where the deck judged otherwise.
pub fn judge(path: &PathDesc, pulse: &Pulse, vdd: f64, record: &Record) -> Result<KneeRun> {
    let tc = record.value("tc")?;
    let outcome = record.outcome()?;
    let band = BAND * vdd;
    let (mut bad, mut mid) = (false, false);
    let mut pulses = Vec::new();
    for m in CAPTURES {
        let edge = T0 + path.capture_delay + m as f64 * tc;
        if m % 2 == 0 {
            let (lead, trail, q) = (record.value(&format!("re{m}"))?, record.value(&format!("rt{m}"))?, record.value(&format!("rc{m}"))?);
            bad |= lead <= 0.0 || trail <= 0.0;
            pulses.push(PulseTimes {
                capture: m,
                setup: (lead > 0.0).then_some(edge - lead),
                hold: (lead > 0.0 && trail > 0.0).then_some(trail - edge),
                clock_to_q: (q > 0.0).then_some(q - edge),
            });
        }
        let q = record.value(&format!("q{m}"))?;
        let expected = if pulse.captured(m) { vdd } else { 0.0 };
        bad |= (q - expected).abs() > band;
        mid |= q > band && q < vdd - band;
    }
    let expected = paths::verdict(mid, bad);
    if expected != outcome {
        bail!("the deck judged a run at tc {:.3} ps {}, where its echoed values give {}", tc * 1e12, outcome.name(), expected.name());
    }
    Ok(KneeRun { tc, works: !bad && !mid, pulses })
}

// the deck

/// The runs of the deck: the path's own period, the period bracket, and the periods of the
/// contour pick and of the independent pair.
#[derive(Debug, Clone, PartialEq)]
pub struct KneePlan {
    pub own: f64,
    pub bracket: [f64; 2],
    pub pick: f64,
    pub independent: f64,
}

pub fn plan(path: &PathDesc, prediction: &KneePrediction, ramps: Ramps, main: &LaunchRamps, side: &LaunchRamps) -> KneePlan {
    // the launching D ramps and the clock ramps in order
    let data = [main, side].iter().map(|l| (l.setup.rise - l.setup.fall).abs() + l.ramps.rise.max(l.ramps.fall)).fold(0.0, f64::max);
    let floor = (4.0 * ramps.rise.max(ramps.fall)).max(data) + 2e-12;
    let low = (PERIOD_BRACKET[0] * prediction.independent_period.min(prediction.pick_period)).max(floor);
    let high = (PERIOD_BRACKET[1] * prediction.pick_period).max(path.period);
    KneePlan { own: path.period, bracket: [low, high], pick: prediction.pick_period, independent: prediction.independent_period }
}

/// The end of a run at period tc, past the sample of the last capture.
fn stop(path: &PathDesc, tc: f64, ramps: Ramps) -> f64 {
    T0 + path.capture_delay + (EDGES as f64 + 0.5) * tc + 4.0 * ramps.rise.max(ramps.fall)
}

fn single(kind: &str, what: &str, tc: f64, stop: f64, measure: &str, fields: &str) -> String {
    format!(
        "* {what}\n{}reset\ntran {} {}\n{measure}echo \"eptick {kind} tc=$&tcv tn=$&tnv sk=$&skv out=$&out {fields}\"\ndestroy all\n",
        paths::set(&Values { tc, tn: 0.0, sk: 0.0 }),
        num(T_STEP),
        num(stop)
    )
}

pub fn deck(setting: &Setting, spice_file: &Path, cells: &Path, path: &PathDesc, prediction: &KneePrediction, limits: &SearchLimits) -> Result<(Deck, KneeCircuit, KneePlan)> {
    let name = &path.name;
    if path.skew != 0.0 {
        bail!("path {name}: a side launch is run with no skew, because a skew moves setup and hold apart in separate runs");
    }
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let ramps = Ramps::of(c, path.clock_slew)?;
    let circuit = circuit(spice_file, cells, path)?;
    if prediction.leading_rises == circuit.pulse.d {
        bail!("path {name}: the prediction is of the other D edge's pulse");
    }
    let main = LaunchRamps::of(c, &prediction.launch).with_context(|| format!("path {name}, main launching D"))?;
    let side = LaunchRamps::of(c, &prediction.side).with_context(|| format!("path {name}, side launching D"))?;
    let plan = plan(path, prediction, ramps, &main, &side);
    let waves = waves(path, &circuit, ramps, &main, &side, vdd);
    for tc in [plan.own, plan.bracket[0], plan.bracket[1], plan.pick, plan.independent] {
        for wave in &waves {
            wave.check_order(&Values { tc, tn: 0.0, sk: 0.0 }).with_context(|| format!("path {name}"))?;
        }
    }

    let measure = measures(path, &circuit, c, ramps);
    let fields = fields();
    let longest = plan.own.max(plan.bracket[1]).max(plan.pick).max(plan.independent);
    let mut runs = single("own", "the path's own period", plan.own, stop(path, plan.own, ramps), &measure, &fields);
    let start = Values { tc: plan.bracket[1], tn: 0.0, sk: 0.0 };
    runs.push_str(&paths::bisection("period", "least period at the capture delay", "tc", plan.bracket, &start, paths::Kind::MaxDelay, &measure, &fields, stop(path, longest, ramps), limits)?);
    runs.push_str(&single("pick", "the period of the contour pick", plan.pick, stop(path, plan.pick, ramps), &measure, &fields));
    runs.push_str(&single("independent", "the period of the independent setup and hold", plan.independent, stop(path, plan.independent, ramps), &measure, &fields));

    let mut sources = String::new();
    for wave in &waves {
        let _ = writeln!(sources, "{}", wave.text());
    }
    let levels: Vec<String> = circuit.initial.iter().map(|(node, high)| format!("v({node})={}", num(if *high { vdd } else { 0.0 }))).collect();
    let saves = ["v(ckl)", "v(ckc)", "v(dl)", "v(ds)", "v(qc)"].iter().map(|s| s.to_string()).chain([format!("v({})", circuit.capture_d)]).collect::<Vec<_>>();

    let deck = paths::PathDeck { title: format!("path {name}, flip-flops with a side launch, direct runs"), period: path.period, nonoverlap: 0.0, sources, initial: format!(".ic {}", levels.join(" ")), saves: saves.join(" "), runs };
    let text = paths::path_deck_text(setting, vdd, (&circuit.subckts, &circuit.instances, &circuit.wires), deck)?;
    Ok((Deck { name: format!("path {name}"), text }, circuit, plan))
}

// figures

/// The bisection replayed from its steps: the least period, and the steps it took.
pub fn replay(path: &PathDesc, pulse: &Pulse, vdd: f64, records: &[Record], limits: &SearchLimits) -> Result<(f64, usize)> {
    let steps: Vec<&Record> = records.iter().filter(|r| r.kind == "period").collect();
    if steps.is_empty() {
        bail!("the deck echoed no period steps");
    }
    let mut judged = Vec::new();
    for step in &steps {
        judged.push(judge(path, pulse, vdd, step)?.works);
    }
    let index = |r: &Record| steps.iter().position(|s| std::ptr::eq(*s, r)).expect("a step of this search");
    let results: Vec<&Record> = records.iter().filter(|r| r.kind == "periodresult").collect();
    let [result] = results.as_slice() else {
        bail!("the deck echoed {} period result lines where one was expected", results.len());
    };
    match search_verdict(&steps, result, "tc", |r| Ok(judged[index(r)]), |_| Ok(false), limits)? {
        Verdict::Found(value) => Ok((value, steps.len())),
        Verdict::EndsAgree => bail!("the period search failed: every run from {:e} gave the same verdict", steps[0].value("tc")?),
        Verdict::OutOfSteps => bail!("the period search failed: it ran out of its {} steps before the bracket closed to {:e}", limits.max_steps, limits.resolution),
    }
}

fn single_run(path: &PathDesc, pulse: &Pulse, vdd: f64, records: &[Record], kind: &str) -> Result<KneeRun> {
    let found: Vec<&Record> = records.iter().filter(|r| r.kind == kind).collect();
    let [record] = found.as_slice() else {
        bail!("the deck echoed {} {kind} runs where one was expected", found.len());
    };
    judge(path, pulse, vdd, record)
}

fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

/// The first pulse's setup, hold and clock-to-Q in words.
fn pulse_note(run: &KneeRun) -> String {
    let show = |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{} ps", ps(v)));
    match run.pulses.first() {
        Some(p) => format!("at {} ps the pulse at capture {} had setup {}, hold {} and clock-to-Q {}", ps(run.tc), p.capture, show(p.setup), show(p.hold), show(p.clock_to_q)),
        None => format!("at {} ps no pulse was judged", ps(run.tc)),
    }
}

/// The figures of a knee deck. The least period the contour pick predicts is held to the
/// bound; the least period of the independent pair, the runs at both periods and the pulse's
/// hold are shown against the direct figures, because a miss there is what the path measures,
/// not a fault of the calculator's.
pub fn figures(path: &PathDesc, prediction: &KneePrediction, circuit: &KneeCircuit, plan: &KneePlan, vdd: f64, output: &Result<Vec<Record>>, limits: &SearchLimits) -> Checked {
    let name = &path.name;
    let pulse = &circuit.pulse;
    let mut notes = Vec::new();
    let figure = |key: &str, what: &str, predicted: f64, expect: Option<bool>, direct: Direct, bound: Bound| Figure { path: name.clone(), key: key.into(), what: what.into(), predicted, expect, direct, bound };
    let failed = |e: &anyhow::Error| Direct::Failed(format!("{e:#}"));
    let run_direct = |run: &Result<KneeRun>| match run {
        Ok(run) if run.works => Direct::Works,
        Ok(_) => Direct::Fails("a judged capture takes the wrong level".to_string()),
        Err(e) => failed(e),
    };
    let edge = if prediction.leading_rises { "rise" } else { "fall" };
    let own_expect = prediction.pick_period <= plan.own;
    // key, what, predicted, expected outcome of a single run, bound
    let labels = [
        ("least_period_pick", format!("least period at the capture delay, contour pick (D {edge} pulse)"), prediction.pick_period, None, Bound::Share(BOUND)),
        ("least_period_independent", "least period at the capture delay, independent setup and hold".to_string(), prediction.independent_period, None, Bound::Shown),
        ("own_period", "at its own period".to_string(), plan.own, Some(own_expect), Bound::Share(BOUND)),
        ("pick_period_run", "at the contour pick's period".to_string(), plan.pick, Some(true), Bound::Shown),
        ("independent_period_run", "at the independent pair's period".to_string(), plan.independent, Some(true), Bound::Shown),
        ("pulse_hold", "hold of the D pulse at its own period".to_string(), prediction.available_hold, None, Bound::Shown),
        ("pulse_setup_pick", "setup of the D pulse at the contour pick's period".to_string(), prediction.chosen.0, None, Bound::Shown),
    ];
    let records = match output {
        Ok(records) => records,
        Err(e) => {
            let direct = failed(e);
            let figures = labels.iter().map(|(key, what, predicted, expect, bound)| figure(key, what, *predicted, *expect, direct.clone(), *bound)).collect();
            return Checked { path: name.clone(), figures, transients: 0, notes };
        }
    };
    let at = |i: usize, direct: Direct| {
        let (key, what, predicted, expect, bound) = &labels[i];
        figure(key, what, *predicted, *expect, direct, *bound)
    };
    let transients = records.iter().filter(|r| r.is_transient()).count();
    let mut figures = Vec::new();

    let least = replay(path, pulse, vdd, records, limits);
    let least_direct = match &least {
        Ok((value, steps)) => {
            notes.push(format!("period search: {steps} transients in [{:.2}, {:.2}] ps at a capture delay of {:.2} ps", plan.bracket[0] * 1e12, plan.bracket[1] * 1e12, path.capture_delay * 1e12));
            Direct::Value(*value)
        }
        Err(e) => failed(e),
    };
    figures.push(at(0, least_direct.clone()));
    figures.push(at(1, least_direct));

    let own = single_run(path, pulse, vdd, records, "own");
    figures.push(at(2, run_direct(&own)));
    let pick = single_run(path, pulse, vdd, records, "pick");
    figures.push(at(3, run_direct(&pick)));
    let independent = single_run(path, pulse, vdd, records, "independent");
    figures.push(at(4, run_direct(&independent)));

    let pulse_figure = |run: &Result<KneeRun>, pick: fn(&PulseTimes) -> Option<f64>, what: &str| match run {
        Ok(run) => match run.pulses.first().and_then(pick) {
            Some(value) => Direct::Value(value),
            None => Direct::Failed(format!("the first pulse had no {what} at {} ps", ps(run.tc))),
        },
        Err(e) => failed(e),
    };
    figures.push(at(5, pulse_figure(&own, |p| p.hold, "hold")));
    figures.push(at(6, pulse_figure(&pick, |p| p.setup, "setup")));

    notes.push(format!(
        "D {edge} pulse: hold given {} ps, chosen setup / hold {} / {} ps, independent {} / {} ps",
        ps(prediction.available_hold),
        ps(prediction.chosen.0),
        ps(prediction.chosen.1),
        ps(prediction.independent.0),
        ps(prediction.independent.1)
    ));
    for run in [&own, &pick, &independent].into_iter().flatten() {
        notes.push(pulse_note(run));
    }
    Checked { path: name.clone(), figures, transients, notes }
}

#[cfg(test)]
mod tests {
    use crate::verify::paths::tests::{setting, spice_file};
    use super::*;

    #[test]
    fn a_nand_carries_a_low_pulse_and_a_nor_a_high_one() {
        // nand: A rises with B high, so D falls before the clock; B falls after it, so D rises
        let nand = pulse("!(A&B)", "A", "B").unwrap();
        assert_eq!(nand, Pulse { main: (false, true), side: (true, false), d: true });
        // the same with the paths on the other pins
        assert_eq!(pulse("!(A&B)", "B", "A").unwrap(), nand);
        // nor: A falls with B low, D rises; B rises after it, D falls
        let nor = pulse("!(A|B)", "A", "B").unwrap();
        assert_eq!(nor, Pulse { main: (true, false), side: (false, true), d: false });
        // and, or: the pulse's sense follows the output's
        assert_eq!(pulse("(A&B)", "A", "B").unwrap().d, false);
        assert_eq!(pulse("(A|B)", "A", "B").unwrap().d, true);
    }

    #[test]
    fn a_stage_without_one_pulse_fails() {
        // an xor moves its output on every input edge, so the returns pulse again
        let error = format!("{:#}", pulse("(A^B)", "A", "B").unwrap_err());
        assert!(error.contains("no single pulse"), "{error}");
        // a garbled function fails
        assert!(pulse("!(A&", "A", "B").is_err());
        // a pin the function does not name fails
        assert!(pulse("!(A&B)", "A", "C").is_err());
    }

    #[test]
    fn the_inputs_alternate_so_that_even_captures_take_the_pulse() {
        let nand = pulse("!(A&B)", "A", "B").unwrap();
        // window by window: A low, high, low; B low, high, low; both in phase
        assert_eq!((0..4).map(|k| nand.inputs(k)).collect::<Vec<_>>(), [(false, false), (true, true), (false, false), (true, true)]);
        // the nand's D in window 1: B goes high early with A still low (D stays high), then
        // A rises late (D falls, the pulse's leading edge); in window 2 B falls early (D
        // rises, the trailing edge) and A falls late (D stays high)
        let d = |a: bool, b: bool| !(a && b);
        assert!(d(false, true) && !d(true, true) && d(true, false) && d(false, false));
        // captures: the pulse's low at even edges, high at odd ones
        assert_eq!(CAPTURES.map(|m| nand.captured(m)).collect::<Vec<_>>(), [false, true, false, true]);
    }

    fn record(pairs: &[(&str, f64)], out: u8) -> Record {
        let mut fields: BTreeMap<String, String> = pairs.iter().map(|(k, v)| (k.to_string(), format!("{v:e}"))).collect();
        fields.insert("out".into(), out.to_string());
        for key in ["tn", "sk"] {
            fields.insert(key.into(), "0".into());
        }
        Record { kind: "own".into(), fields }
    }

    fn knee_path() -> PathDesc {
        PathDesc::load(Path::new("tests/cases/paths/ff_knee.toml")).unwrap()
    }

    /// An echoed run at 1 ns of the nand's pulses: each leading edge 100 ps before its
    /// capturing edge, each trailing edge 5 ps after it, and the outputs at `levels`.
    fn echoed(levels: [f64; 4], out: u8) -> Record {
        let path = knee_path();
        let tc = 1e-9;
        let mut pairs = vec![("tc", tc)];
        let names: Vec<String> = CAPTURES.flat_map(|m| [format!("q{m}"), format!("re{m}"), format!("rt{m}"), format!("rc{m}")]).collect();
        let mut values = Vec::new();
        for (i, m) in CAPTURES.enumerate() {
            let edge = T0 + path.capture_delay + m as f64 * tc;
            values.extend([levels[i], edge - 100e-12, edge + 5e-12, edge + 300e-12]);
        }
        pairs.extend(names.iter().map(String::as_str).zip(values));
        record(&pairs, out)
    }

    /// A prediction for ff_knee rounded from the CI library: D slews and setups of both
    /// launching flip-flops, and the pick of the D fall pulse.
    fn prediction() -> KneePrediction {
        let launch = |rise: f64, fall: f64| LaunchD { slew: Arrival { rise: 20e-12, fall: 18e-12 }, setup: Arrival { rise, fall } };
        KneePrediction {
            name: "ff_knee".into(),
            leading_rises: false,
            pick_period: 424e-12,
            independent_period: 402e-12,
            available_hold: 1.6e-12,
            chosen: (113e-12, 1.6e-12),
            independent: (92e-12, -24e-12),
            launch: launch(42e-12, 92e-12),
            side: launch(44e-12, 91e-12),
        }
    }

    /// The 50 % times and levels of a source's edges at period tc.
    fn edges(wave: &Wave, tc: f64) -> Vec<(f64, f64)> {
        let v = Values { tc, tn: 0.0, sk: 0.0 };
        wave.points.chunks(2).map(|pair| (0.5 * (pair[0].0.eval(&v) + pair[1].0.eval(&v)), pair[1].1)).collect()
    }

    #[test]
    fn the_knee_deck_carries_the_pulse_every_other_cycle() {
        let (setting, path) = (setting(), knee_path());
        let limits = SearchLimits::default();
        let (deck, circuit, plan) = deck(&setting, &spice_file(), Path::new("cells"), &path, &prediction(), &limits).unwrap();
        assert_eq!(circuit.pulse, Pulse { main: (false, true), side: (true, false), d: true });
        // eight inverters keep A's sense, and the side has no stage
        assert!(!circuit.main_inverts && !circuit.side_inverts);
        assert_eq!(circuit.capture_d, "s0n9");
        let level = |node: &str| circuit.initial.iter().find(|(n, _)| n == node).map(|(_, l)| *l);
        assert_eq!((level("s0n0"), level("s0n8"), level("t0n0"), level("s0n9")), (Some(false), Some(false), Some(false), Some(true)));
        assert!(deck.text.contains("xside ") && deck.text.contains("xcapture ") && deck.text.contains("x0_8 s0n8 t0n0"), "{}", deck.text);
        for kind in ["eptick own", "eptick pick", "eptick independent", "eptick period"] {
            assert!(deck.text.contains(kind), "{kind}");
        }
        assert_eq!((plan.own, plan.pick, plan.independent), (1e-9, 424e-12, 402e-12));
        assert!((plan.bracket[0] - 201e-12).abs() < 1e-18 && plan.bracket[1] == 1e-9, "{:?}", plan.bracket);

        // the capturing clock is the launching one moved by the capture delay
        let c = &setting.conditions;
        let ramps = Ramps::of(c, path.clock_slew).unwrap();
        let prediction = prediction();
        let (main, side) = (LaunchRamps::of(c, &prediction.launch).unwrap(), LaunchRamps::of(c, &prediction.side).unwrap());
        let waves = waves(&path, &circuit, ramps, &main, &side, c.nom_voltage);
        let tc = 500e-12;
        let (launching, capturing) = (edges(&waves[0], tc), edges(&waves[1], tc));
        for (l, k) in launching.iter().zip(&capturing) {
            assert!((k.0 - l.0 - 200e-12).abs() < 1e-18 && k.1 == l.1);
        }
        // Each launching D toggles every cycle: both rise before edges 1, 3 and 5 and fall
        // before 2 and 4, the main one its setup before the edge, the side one half a period
        // before it.
        for (wave, launch, of_main) in [(&waves[2], &prediction.launch, true), (&waves[3], &prediction.side, false)] {
            let found = edges(wave, tc);
            assert_eq!(found.len(), EDGES - 1);
            for (k, (at, to)) in found.iter().enumerate() {
                let edge = k + 1;
                let rises = edge % 2 == 1;
                let setup = if rises { launch.setup.rise } else { launch.setup.fall };
                let expected = if of_main { T0 + edge as f64 * tc - setup } else { T0 + (edge as f64 - 0.5) * tc };
                assert!((at - expected).abs() < 1e-18, "{at:e}");
                assert_eq!(*to > 0.0, rises);
            }
        }
    }

    #[test]
    fn a_knee_deck_with_skew_or_the_other_edge_fails() {
        let (setting, limits) = (setting(), SearchLimits::default());
        let mut skewed = knee_path();
        skewed.skew = 1e-11;
        let error = format!("{:#}", deck(&setting, &spice_file(), Path::new("cells"), &skewed, &prediction(), &limits).unwrap_err());
        assert!(error.contains("with no skew"), "{error}");
        let other = KneePrediction { leading_rises: true, ..prediction() };
        let error = format!("{:#}", deck(&setting, &spice_file(), Path::new("cells"), &knee_path(), &other, &limits).unwrap_err());
        assert!(error.contains("other D edge's pulse"), "{error}");
    }

    #[test]
    fn a_side_launch_takes_no_prediction_file() {
        let args: Vec<String> = ["tests/cases/paths/ff_knee.toml", "--predicted", "tests/cases/path_predictions.toml"].iter().map(|s| s.to_string()).collect();
        let error = format!("{:#}", paths::command(Path::new("/tmp/nokit_build"), 1, &args).unwrap_err());
        assert!(error.contains("ff_knee has a side launch"), "{error}");
    }

    #[test]
    fn a_shown_figure_misses_only_without_a_direct_figure() {
        let figure = |direct: Direct, expect: Option<bool>| Figure { path: "p".into(), key: "k".into(), what: "w".into(), predicted: 400e-12, expect, direct, bound: Bound::Shown };
        // far off, or a single run that fails where the prediction says it works: shown, not missed
        assert!(figure(Direct::Value(800e-12), None).passed());
        assert!(figure(Direct::Fails("wrong level".into()), Some(true)).passed());
        assert!(figure(Direct::Works, Some(false)).passed());
        // no direct figure is a miss
        assert!(!figure(Direct::Failed("no deck".into()), None).passed());
        assert!(!figure(Direct::Failed("no deck".into()), Some(true)).passed());
        // the gate itself: 10 % either way, just past it missing
        let gated = |direct: f64| Figure { bound: Bound::Share(BOUND), ..figure(Direct::Value(direct), None) };
        assert!(gated(400e-12 / 1.099).passed() && gated(400e-12 / 0.901).passed());
        assert!(!gated(400e-12 / 1.101).passed() && !gated(400e-12 / 0.899).passed());
        assert_eq!(Bound::Shown.text(), "shown");
    }

    #[test]
    fn a_run_is_judged_as_the_deck_judged_it() {
        let (path, nand) = (knee_path(), pulse("!(A&B)", "A", "B").unwrap());
        let vdd = 1.8;
        let run = judge(&path, &nand, vdd, &echoed([0.0, 1.8, 0.0, 1.8], 1)).unwrap();
        assert!(run.works);
        let first = run.pulses[0];
        assert_eq!(first.capture, 2);
        assert!((first.setup.unwrap() - 100e-12).abs() < 1e-15 && (first.hold.unwrap() - 5e-12).abs() < 1e-15);
        assert!((first.clock_to_q.unwrap() - 300e-12).abs() < 1e-15);

        // a pulse captured as the plain level fails, in the first and in the last pair
        assert!(!judge(&path, &nand, vdd, &echoed([1.8, 1.8, 0.0, 1.8], 2)).unwrap().works);
        assert!(!judge(&path, &nand, vdd, &echoed([0.0, 1.8, 0.0, 0.0], 2)).unwrap().works);
        // a level between the bands is unresolved
        assert!(!judge(&path, &nand, vdd, &echoed([0.0, 0.9, 0.0, 1.8], 3)).unwrap().works);
        // the deck judging otherwise fails the replay, both ways
        assert!(judge(&path, &nand, vdd, &echoed([0.0, 1.8, 0.0, 1.8], 2)).is_err());
        assert!(judge(&path, &nand, vdd, &echoed([1.8, 1.8, 0.0, 1.8], 1)).is_err());
        // a missing or garbled field fails
        let mut missing = echoed([0.0, 1.8, 0.0, 1.8], 1);
        missing.fields.remove("rt4");
        assert!(format!("{:#}", judge(&path, &nand, vdd, &missing).unwrap_err()).contains("rt4"));
        let mut garbled = echoed([0.0, 1.8, 0.0, 1.8], 1);
        garbled.fields.insert("q3".into(), "high".into());
        assert!(format!("{:#}", judge(&path, &nand, vdd, &garbled).unwrap_err()).contains("q3=high"));
        // a pulse without its trailing edge fails the run
        let mut open = echoed([0.0, 1.8, 0.0, 1.8], 2);
        open.fields.insert("rt2".into(), "-1".into());
        let run = judge(&path, &nand, vdd, &open).unwrap();
        assert!(!run.works && run.pulses[0].hold.is_none());
    }
}
