//! Direct runs of a mixed path of flip-flops and two-phase latches. The path is wired as a
//! chain, and each element has a clock of its own with the waveform of its phase, moved by
//! the skew from the element before, so every capture sees the skew from its own launch. One
//! deck holds a run at the path's own period for the arrivals, a bisection on the period and
//! a run at the period where the first capturing latch borrows exactly up to its bound.

use super::paths::{
    bisection, circuit, launch_level, net, ps, single, stop, At, Arrival, Checked, Circuit, Direct, Figure, Kind, LaunchRamps, PathPrediction, Plan, Ramps, Run, Values, Wave,
    BAND, EDGES, PERIOD_BRACKET, T0, WINDOWS,
};
use crate::calc::path::PathDesc;
use crate::calc::walk::half_periods;
use crate::characterise::search::SearchLimits;
use crate::characterise::Setting;
use crate::model::Conditions;
use crate::spice::{num, Deck, Record};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// Half periods from the first element's edge to each element's capturing edge, as the
/// calculator's walk takes them.
pub fn offsets(path: &PathDesc) -> Vec<u32> {
    let phases: Vec<u8> = path.elements().iter().map(|e| e.phase.unwrap_or(1)).collect();
    half_periods(&phases)
}

/// Rising edges of each clock in a run: enough for the data of the last judged window to
/// reach the last element and be held there for a cycle.
pub fn edge_count(path: &PathDesc) -> usize {
    let last = *offsets(path).last().expect("at least one element") as usize;
    EDGES + last.div_ceil(2)
}

/// Phase 2 rises half a period after phase 1.
fn phase_shift(phase: Option<u8>) -> f64 {
    if phase == Some(2) {
        0.5
    } else {
        0.0
    }
}

fn is_latch(cells: &Path, cell: &str) -> Result<bool> {
    let desc = crate::cell::CellDesc::load(&cells.join(format!("{cell}.toml")))?;
    match (&desc.ff, &desc.latch) {
        (Some(_), None) => Ok(false),
        (None, Some(_)) => Ok(true),
        _ => bail!("{cell} is neither a flip-flop nor a latch"),
    }
}

/// The clock of each element, and the first element's D. Phase 1 rises at each cycle's
/// start and phase 2 half a cycle later, and each falls tn before the other rises. A
/// flip-flop that launches the path takes each D edge exactly its setup before its clock
/// edge, so it launches at tpcq + c as the calculator charges it; a latch that launches the
/// path takes its D in the middle of its low time, so it sends on its clock.
pub fn waves(path: &PathDesc, ramps: Ramps, launch: Option<&LaunchRamps>, vdd: f64) -> Result<Vec<Wave>> {
    let edges = edge_count(path);
    let elements = path.elements();
    let count = path.segments.len();
    let mut out = Vec::new();
    for (i, element) in elements.iter().enumerate() {
        let node = super::paths::clock_node(i, count);
        let mut wave = Wave::new(&format!("v{node}"), &node, 0.0);
        let shift = phase_shift(element.phase);
        for m in 0..edges {
            let rise = At { a: T0, cycles: m as f64 + shift, tn: 0, sk: i as i8 };
            let fall = At { a: T0, cycles: m as f64 + shift + 0.5, tn: -1, sk: i as i8 };
            wave.edge(rise, ramps.rise, vdd);
            wave.edge(fall, ramps.fall, 0.0);
        }
        out.push(wave);
    }

    let first = elements[0];
    let shift = phase_shift(first.phase);
    let mut data = Wave::new("vdl", "dl", 0.0);
    for m in 0..edges - 1 {
        let next = (m + 1) % 2 == 1;
        let at = match launch {
            Some(launch) => At { a: T0 - if next { launch.setup.rise } else { launch.setup.fall }, cycles: (m + 1) as f64 + shift, tn: 0, sk: 0 },
            None => At { a: T0, cycles: m as f64 + shift + 0.75, tn: 0, sk: 0 },
        };
        let ramp = match launch {
            Some(launch) => if next { launch.ramps.rise } else { launch.ramps.fall },
            None => if next { ramps.rise } else { ramps.fall },
        };
        data.edge(at, ramp, if next { vdd } else { 0.0 });
    }
    out.push(data);
    Ok(out)
}

/// The least period at which every source stays in order at a nonoverlap tn.
pub fn order_floor(ramps: Ramps, launch: Option<&LaunchRamps>, tn: f64) -> f64 {
    let r = ramps.most();
    let data = launch.map_or(0.0, |l| (l.setup.rise - l.setup.fall).abs() + l.ramps.most());
    (2.0 * (tn.abs() + r)).max(data) + 2e-12
}

/// Level of segment s's capturing D for the data launched in window k.
fn capture_level(circuit: &Circuit, s: usize, k: usize) -> bool {
    launch_level(circuit, s, k) ^ circuit.inverting[s]
}

/// The element that captures segment s: its output node, and its edge and closing edge in
/// cycles from the window's start, before the skew.
struct Capture {
    output: String,
    edge: f64,
    close: f64,
    latch: bool,
}

fn captures(path: &PathDesc, cells: &Path) -> Result<Vec<Capture>> {
    let offsets = offsets(path);
    let count = path.segments.len();
    let mut out = Vec::new();
    for (s, segment) in path.segments.iter().enumerate() {
        let latch = is_latch(cells, &segment.capture.cell).with_context(|| format!("path {}, segment {s}", path.name))?;
        let edge = f64::from(offsets[s + 1]) / 2.0;
        let output = if s + 1 == count { "qc".to_string() } else { net(s + 1, 0) };
        out.push(Capture { output, edge, close: if latch { edge + 0.5 } else { edge }, latch });
    }
    Ok(out)
}

/// Vectors measured after each transient, with the outcome `out` as the other schemes have
/// it. For the data launched in each judged window, each segment's arrival at its capturing D
/// is measured from the window's start, after the segment's launching edge, and must come
/// before the capturing element closes (a latch) or samples (a flip-flop). Each capturing
/// output, sampled just before its clock's next rising edge, must hold the launched level.
fn measures(path: &PathDesc, circuit: &Circuit, cells: &Path, conditions: &Conditions, ramps: Ramps) -> Result<String> {
    let vdd = conditions.nom_voltage;
    let band = BAND * vdd;
    let captures = captures(path, cells)?;
    let offsets = offsets(path);
    let start = phase_shift(path.segments[0].launch.phase);
    let mut out = String::from("let bad = 0\nlet mid = 0\n");
    for (s, capture) in captures.iter().enumerate() {
        let d = circuit.capture_d(s, path.segments[s].stages.len());
        let launch = f64::from(offsets[s]) / 2.0;
        for k in WINDOWS {
            let tag = format!("{s}{k}");
            let _ = writeln!(out, "let w{tag} = {} + {}*tcv", num(T0), k as f64 + start);
            let _ = writeln!(out, "let l{tag} = w{tag} + {launch}*tcv + {s}*skv");

            // arrival at the capturing D
            let rises = capture_level(circuit, s, k);
            let (pct, word) = if rises { (conditions.input_threshold_pct_rise, "rise") } else { (conditions.input_threshold_pct_fall, "fall") };
            let _ = writeln!(out, "let ra{tag} = -1\nmeas tran ra{tag} when v({d})={} {word}=1 from=$&l{tag}", num(pct / 100.0 * vdd));
            let _ = writeln!(out, "let a{tag} = -1\nif ra{tag} gt 0\n  let a{tag} = ra{tag} - w{tag}\nend");
            let tn = if capture.latch { " - tnv" } else { "" };
            let _ = writeln!(out, "let e{tag} = w{tag} + {}*tcv{tn} + {}*skv", capture.close, s + 1);
            let _ = writeln!(out, "if (ra{tag} le 0) or (ra{tag} ge e{tag})\n  let bad = 1\nend");

            // the stored level
            let sample = format!("w{tag} + {}*tcv + {}*skv - {}", capture.edge + 1.0, s + 1, num(ramps.most()));
            let expected = if rises { vdd } else { 0.0 };
            let _ = writeln!(out, "let u{tag} = {sample}\nlet q{tag} = -1\nmeas tran q{tag} find v({}) at=$&u{tag}", capture.output);
            let _ = writeln!(out, "if abs(q{tag} - {}) gt {}\n  let bad = 1\nend", num(expected), num(band));
            let _ = writeln!(out, "if (q{tag} gt {}) and (q{tag} lt {})\n  let mid = 1\nend", num(band), num(vdd - band));
        }
    }
    out.push_str("let out = 1\nif bad ne 0\n  let out = 2\nend\nif mid ne 0\n  let out = 3\nend\n");
    Ok(out)
}

fn fields(path: &PathDesc) -> String {
    let mut names = Vec::new();
    for s in 0..path.segments.len() {
        for k in WINDOWS {
            names.push(format!("a{s}{k}"));
            names.push(format!("q{s}{k}"));
        }
    }
    names.iter().map(|n| format!("{n}=$&{n}")).collect::<Vec<_>>().join(" ")
}

/// Judge one echoed run as the deck did, and fail where the deck judged otherwise. A run
/// that does not work comes with the first thing that went wrong, element by element.
fn judge(path: &PathDesc, circuit: &Circuit, cells: &Path, vdd: f64, record: &Record) -> Result<(Run, Option<String>)> {
    let values = Values { tc: record.value("tc")?, tn: record.value("tn")?, sk: record.value("sk")? };
    let outcome = record.outcome()?;
    let band = BAND * vdd;
    let captures = captures(path, cells)?;
    let offsets = offsets(path);
    let (mut bad, mut mid) = (false, false);
    let mut cause: Option<String> = None;
    let mut arrivals = Vec::new();
    for (s, capture) in captures.iter().enumerate() {
        let launch = f64::from(offsets[s]) / 2.0 * values.tc + s as f64 * values.sk;
        let close = capture.close * values.tc - if capture.latch { values.tn } else { 0.0 } + (s + 1) as f64 * values.sk;
        let (element, shuts) = if capture.latch { ("latch", "closes") } else { ("flip-flop", "samples") };
        let mut mine = Vec::new();
        for k in WINDOWS {
            let tag = format!("{s}{k}");
            let arrival = record.value(&format!("a{tag}"))?;
            let q = record.value(&format!("q{tag}"))?;
            let expected = if capture_level(circuit, s, k) { vdd } else { 0.0 };
            let late = arrival < launch || arrival >= close;
            let wrong = (q - expected).abs() > band;
            if (late || wrong) && cause.is_none() {
                let at = if arrival < launch { format!("no D edge came after the launching edge at {} ps", ps(launch)) } else { format!("D came at {} ps, {} ps before the {element} {shuts} at {} ps", ps(arrival), ps(close - arrival), ps(close)) };
                let held = if q.abs() < 0.005 { 0.0 } else { q };
                cause = Some(format!("segment {s}, window {k}: {at}, and its output held {held:.2} V where {expected:.2} V was launched"));
            }
            bad |= late || wrong;
            mid |= q > band && q < vdd - band;
            mine.push(arrival);
        }
        arrivals.push(mine);
    }
    let expected = super::paths::verdict(mid, bad);
    if expected != outcome {
        bail!("the deck judged a run at tc {:.3} ps {}, where its echoed values give {}", values.tc * 1e12, outcome.name(), expected.name());
    }
    Ok((Run { values, outcome, arrivals, clock_to_q: Vec::new() }, if bad { cause } else { None }))
}

/// The values of the run at the bound period, kept as the plan's `least` run.
pub fn plan(path: &PathDesc, prediction: &PathPrediction, ramps: Ramps, launch: Option<&LaunchRamps>) -> Plan {
    let tn = path.nonoverlap.unwrap_or(0.0);
    let max = Kind::MaxDelay.shift(path.skew);
    let own = Values { tc: path.period, tn, sk: max };
    let low = (PERIOD_BRACKET[0] * prediction.least_period).max(order_floor(ramps, launch, tn));
    let high = (PERIOD_BRACKET[1] * prediction.least_period).max(path.period);
    let least = prediction.bound_period.map(|tc| Values { tc, tn, sk: max });
    Plan { own, period: [low, high], period_values: Values { tc: high, tn, sk: max }, nonoverlap: None, contour: None, least }
}

pub fn deck(setting: &Setting, spice_file: &Path, cells: &Path, path: &PathDesc, prediction: &PathPrediction, limits: &SearchLimits) -> Result<(Deck, Circuit, Plan)> {
    prediction.check(path)?;
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let ramps = Ramps::of(c, path.clock_slew)?;
    let circuit = circuit(spice_file, cells, path)?;
    let first_latch = is_latch(cells, &path.segments[0].launch.cell)?;
    let launch = match (&prediction.launch_d, first_latch) {
        (Some(launch), false) => Some(LaunchRamps::of(c, launch).with_context(|| format!("path {}, launching D", path.name))?),
        (None, false) => bail!("path {}: a launching flip-flop needs the slew and setup of its D", path.name),
        (Some(_), true) => bail!("path {}: a launching latch takes its D on its clock, so it has no launching D slew and setup", path.name),
        (None, true) => None,
    };
    let plan = plan(path, prediction, ramps, launch.as_ref());
    let waves = waves(path, ramps, launch.as_ref(), vdd)?;
    for values in [plan.own, plan.period_values, Values { tc: plan.period[0], ..plan.period_values }].iter().chain(plan.least.iter()) {
        for wave in &waves {
            wave.check_order(values).with_context(|| format!("path {}", path.name))?;
        }
    }

    let measure = measures(path, &circuit, cells, c, ramps)?;
    let fields = fields(path);
    let mut runs = single(path, "own", "arrivals at the path's own period, max-delay", &plan.own, &measure, &fields, ramps);
    let period_stop = stop(path, &plan.period_values, ramps);
    runs.push_str(&bisection("period", "least period, max-delay", "tc", plan.period, &plan.period_values, Kind::MaxDelay, &measure, &fields, period_stop, limits)?);
    if let Some(values) = &plan.least {
        runs.push_str(&single(path, "bound", "the first latch borrowing up to its bound, max-delay", values, &measure, &fields, ramps));
    }

    let mut sources = String::new();
    for wave in &waves {
        let _ = writeln!(sources, "{}", wave.text());
    }
    let levels: Vec<String> = circuit.initial.iter().map(|(node, high)| format!("v({node})={}", num(if *high { vdd } else { 0.0 }))).collect();
    let mut saves: Vec<String> = waves.iter().map(|w| format!("v({})", w.node)).collect();
    for (s, segment) in path.segments.iter().enumerate() {
        saves.push(format!("v({})", net(s, 0)));
        saves.push(format!("v({})", net(s, segment.stages.len())));
    }
    saves.push("v(qc)".into());

    let deck = super::paths::PathDeck { title: format!("path {}, {}, direct runs", path.name, path.scheme.name()), period: path.period, nonoverlap: path.nonoverlap.unwrap_or(0.0), sources, initial: format!(".ic {}", levels.join(" ")), saves: saves.join(" "), runs };
    let text = super::paths::path_deck_text(setting, vdd, (&circuit.subckts, &circuit.instances, &circuit.wires), deck)?;
    Ok((Deck { name: format!("path {}", path.name), text }, circuit, plan))
}

/// The arrivals of a run by segment, from the first judged window of each D edge.
fn arrivals(path: &PathDesc, circuit: &Circuit, run: &Run) -> Result<Vec<Arrival>> {
    let mut out = Vec::new();
    for s in 0..path.segments.len() {
        let pick = |rises: bool| -> Result<f64> {
            let k = WINDOWS.clone().find(|&k| capture_level(circuit, s, k) == rises).expect("both edges in the windows");
            let value = run.arrivals[s][k - WINDOWS.start()];
            if value <= 0.0 {
                bail!("segment {s}: capturing D did not {} in window {k}", if rises { "rise" } else { "fall" });
            }
            Ok(value)
        };
        out.push(Arrival { rise: pick(true)?, fall: pick(false)? });
    }
    Ok(out)
}

/// Replays the period bisection with the mixed judge.
fn replay(path: &PathDesc, circuit: &Circuit, cells: &Path, vdd: f64, records: &[Record], limits: &SearchLimits) -> Result<(f64, usize)> {
    use crate::characterise::search::{search_verdict, Verdict};
    let steps: Vec<&Record> = records.iter().filter(|r| r.kind == "period").collect();
    if steps.is_empty() {
        bail!("the deck echoed no period steps");
    }
    let judged: Vec<bool> = steps.iter().map(|step| judge(path, circuit, cells, vdd, step).map(|j| j.1.is_none())).collect::<Result<_>>()?;
    let index = |r: &Record| steps.iter().position(|s| std::ptr::eq(*s, r)).expect("a step of this search");
    let results: Vec<&Record> = records.iter().filter(|r| r.kind == "periodresult").collect();
    let [result] = results.as_slice() else {
        bail!("the deck echoed {} period result lines where one was expected", results.len());
    };
    match search_verdict(&steps, result, "tc", |r| Ok(judged[index(r)]), |_| Ok(false), limits)? {
        Verdict::Found(value) => Ok((value, steps.len())),
        Verdict::EndsAgree => bail!("the period search failed: every run from {:e} gave the same verdict", steps[0].value("tc")?),
        Verdict::OutOfSteps => bail!("the period search failed: it ran out of its {} steps", limits.max_steps),
    }
}

fn one_run(path: &PathDesc, circuit: &Circuit, cells: &Path, vdd: f64, records: &[Record], kind: &str) -> Result<(Run, Option<String>)> {
    let found: Vec<&Record> = records.iter().filter(|r| r.kind == kind).collect();
    let [record] = found.as_slice() else {
        bail!("the deck echoed {} {kind} runs where one was expected", found.len());
    };
    judge(path, circuit, cells, vdd, record)
}

/// Every element stores its value at the bound period when the predicted least period is no
/// longer. Where the first latch's bound sets the least period the two come out of separate
/// bisections on the same boundary, so they are taken as one within a femtosecond.
pub fn bound_expect(prediction: &PathPrediction, bound: f64) -> bool {
    prediction.least_period <= bound + 1e-15
}

pub fn figures(path: &PathDesc, prediction: &PathPrediction, circuit: &Circuit, plan: &Plan, vdd: f64, output: &Result<Vec<Record>>, limits: &SearchLimits) -> Checked {
    let cells = Path::new("cells");
    let name = &path.name;
    let mut figures = Vec::new();
    let mut notes = Vec::new();
    let figure = |key: String, what: String, predicted: f64, direct: Direct| Figure::within(name, key, what, predicted, direct);
    let run_figure = |key: &str, what: &str, period: f64, expect: bool, direct: Direct| Figure::run(name, key, what, period, expect, direct);
    let arrival_figures = |figures: &mut Vec<Figure>, direct: &dyn Fn(usize, bool) -> Direct| {
        for (s, p) in prediction.arrivals.iter().enumerate() {
            figures.push(figure(format!("arrival_rise_{s}"), format!("arrival at D rising, segment {s}, from the first launching edge"), p.rise, direct(s, true)));
            figures.push(figure(format!("arrival_fall_{s}"), format!("arrival at D falling, segment {s}, from the first launching edge"), p.fall, direct(s, false)));
        }
    };
    let own_expect = prediction.least_period <= plan.own.tc;
    let failed = |e: &anyhow::Error| Direct::Failed(format!("{e:#}"));
    let records = match output {
        Ok(records) => records,
        Err(e) => {
            let direct = failed(e);
            arrival_figures(&mut figures, &|_, _| direct.clone());
            figures.push(run_figure("own_period", "at its own period", plan.own.tc, own_expect, direct.clone()));
            figures.push(figure("least_period".into(), "least period".into(), prediction.least_period, direct.clone()));
            if let Some(values) = &plan.least {
                figures.push(run_figure("bound_period_run", "with the first latch borrowing up to its bound", values.tc, bound_expect(prediction, values.tc), direct.clone()));
            }
            return Checked { path: name.clone(), figures, transients: 0, notes };
        }
    };
    let transients = records.iter().filter(|r| r.is_transient()).count();
    let single_direct = |run: &Result<(Run, Option<String>)>| match run {
        Ok((_, None)) => Direct::Works,
        Ok((_, Some(cause))) => Direct::Fails(cause.clone()),
        Err(e) => failed(e),
    };

    let own = one_run(path, circuit, cells, vdd, records, "own");
    match own.as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|(run, _)| arrivals(path, circuit, run)) {
        Ok(found) => arrival_figures(&mut figures, &|s, rising| Direct::Value(if rising { found[s].rise } else { found[s].fall })),
        Err(e) => arrival_figures(&mut figures, &|_, _| failed(&e)),
    }
    figures.push(run_figure("own_period", "at its own period", plan.own.tc, own_expect, single_direct(&own)));

    let direct = match replay(path, circuit, cells, vdd, records, limits) {
        Ok((value, steps)) => {
            notes.push(format!("period search: {steps} transients in [{:.2}, {:.2}] ps", plan.period[0] * 1e12, plan.period[1] * 1e12));
            Direct::Value(value)
        }
        Err(e) => failed(&e),
    };
    figures.push(figure("least_period".into(), "least period".into(), prediction.least_period, direct));

    if let Some(values) = &plan.least {
        let run = one_run(path, circuit, cells, vdd, records, "bound");
        if let Ok((run, _)) = &run {
            let time = |v: f64| if v > 0.0 { ps(v) } else { "none".to_string() };
            let found: Vec<String> = run.arrivals.iter().enumerate().map(|(s, a)| format!("segment {s} {}", a.iter().map(|v| time(*v)).collect::<Vec<_>>().join(", "))).collect();
            notes.push(format!("one run at the bound period, {:.2} ps, arrivals by window from the first launching edge: {}", values.tc * 1e12, found.join("; ")));
        }
        figures.push(run_figure("bound_period_run", "with the first latch borrowing up to its bound", values.tc, bound_expect(prediction, values.tc), single_direct(&run)));
    }
    Checked { path: name.clone(), figures, transients, notes }
}

#[cfg(test)]
mod tests {
    use crate::spice;
    use crate::verify::paths::tests::{setting, spice_file};
    use super::*;
    use crate::calc::path::Scheme;
    use crate::verify::paths::LaunchD;

    /// mixed_phase2 with figures rounded from the CI library.
    fn phase2() -> (PathDesc, PathPrediction) {
        let path = PathDesc::load(Path::new("tests/cases/paths/mixed_phase2.toml")).unwrap();
        let prediction = PathPrediction {
            name: "mixed_phase2".into(),
            arrivals: vec![Arrival { rise: 548e-12, fall: 520e-12 }, Arrival { rise: 874e-12, fall: 757e-12 }],
            least_period: 918e-12,
            least_nonoverlap: None,
            contour_period: None,
            launch_d: Some(LaunchD { slew: Arrival { rise: 30e-12, fall: 16e-12 }, setup: Arrival { rise: 46e-12, fall: 91e-12 } }),
            clock_to_q: Vec::new(),
            bound_period: Some(748e-12),
        };
        (path, prediction)
    }

    #[test]
    fn each_element_runs_on_its_own_phase() {
        let section = PathDesc::load(Path::new("tests/cases/paths/mixed_section.toml")).unwrap();
        assert_eq!(offsets(&section), [0, 2, 3, 4]);
        assert_eq!(edge_count(&section), EDGES + 2);
        let (path, prediction) = phase2();
        assert_eq!(offsets(&path), [0, 1, 2]);
        assert_eq!(edge_count(&path), EDGES + 1);
        let ramps = Ramps { rise: 12e-12, fall: 12e-12 };
        let launch = LaunchRamps { ramps, setup: prediction.launch_d.unwrap().setup };
        let waves = waves(&path, ramps, Some(&launch), 1.8).unwrap();
        assert_eq!(waves.iter().map(|w| w.node.as_str()).collect::<Vec<_>>(), ["ckl", "ck1", "ckc", "dl"]);
        // the latch's clock rises half a period in and falls tn before the next period, both
        // moved by the skew once; the capturing flip-flop's by twice
        let (rise, fall) = (waves[1].points[1].0, waves[1].points[2].0);
        assert_eq!((rise.cycles, rise.tn, rise.sk), (0.5, 0, 1));
        assert_eq!((fall.cycles, fall.tn, fall.sk), (1.0, -1, 1));
        assert_eq!(waves[2].points[1].0.sk, 2);
        // the launching D rises its setup before the second edge of the launching clock
        let v = Values { tc: 1e-9, tn: 50e-12, sk: 0.0 };
        let d_rise = 0.5 * (waves[3].points[0].0.eval(&v) + waves[3].points[1].0.eval(&v));
        assert!((d_rise - (T0 + 1e-9 - 46e-12)).abs() < 1e-18, "{d_rise:e}");
    }

    #[test]
    fn the_deck_renders_and_refuses_a_launching_d_that_does_not_fit() {
        let (path, prediction) = phase2();
        let (deck, circuit, plan) = deck(&setting(), &spice_file(), Path::new("cells"), &path, &prediction, &SearchLimits::default()).unwrap();
        spice::check_control(&deck.text).unwrap();
        assert!(deck.text.starts_with("* path mixed_phase2, mixed, direct runs"));
        assert!(deck.text.contains("eptick own ") && deck.text.contains("eptick bound ") && deck.text.contains("eptick period "));
        assert_eq!(circuit.scheme, Scheme::Mixed);
        assert_eq!(plan.least.map(|v| v.tc), Some(748e-12));
        let mut without = prediction.clone();
        without.launch_d = None;
        let error = format!("{:#}", super::deck(&setting(), &spice_file(), Path::new("cells"), &path, &without, &SearchLimits::default()).unwrap_err());
        assert!(error.contains("needs the slew and setup of its D"), "{error}");
        let mut wrong = prediction;
        wrong.bound_period = Some(-1.0);
        assert!(super::deck(&setting(), &spice_file(), Path::new("cells"), &path, &wrong, &SearchLimits::default()).is_err());
    }

    /// A run of mixed_phase2 at 1 ns as the deck echoes it, with one arrival moved.
    fn echoed(out: u8, a01: f64, q01: f64) -> Result<Vec<Record>> {
        let mut fields = format!("a01={a01:e} q01={q01}");
        for (tag, a, q) in [("02", 523e-12, 0.0), ("03", 552e-12, 1.8), ("04", 523e-12, 0.0), ("11", 851e-12, 1.8), ("12", 747e-12, 0.0), ("13", 851e-12, 1.8), ("14", 747e-12, 0.0)] {
            fields.push_str(&format!(" a{tag}={a:e} q{tag}={q}"));
        }
        spice::parse_output(&format!("eptick own tc=1E-09 tn=5E-11 sk=-0 out={out} {fields}\neptick done\n"))
    }

    #[test]
    fn a_run_works_only_with_every_arrival_before_its_element_closes() {
        let (path, _) = phase2();
        let circuit = circuit(&spice_file(), Path::new("cells"), &path).unwrap();
        let cells = Path::new("cells");
        let judged = |records: Result<Vec<Record>>| judge(&path, &circuit, cells, 1.8, &records.unwrap()[0]);
        let (run, cause) = judged(echoed(1, 552e-12, 1.8)).unwrap();
        assert!(cause.is_none() && run.arrivals[0][0] == 552e-12);
        // the phase 2 latch closes at 950 ps: 0.1 ps before works, at it does not
        assert!(judged(echoed(1, 949.9e-12, 1.8)).unwrap().1.is_none());
        let (_, cause) = judged(echoed(2, 950e-12, 1.8)).unwrap();
        assert!(cause.unwrap().contains("segment 0, window 1: D came at 950.00 ps, 0.00 ps before the latch closes at 950.00 ps"));
        // before its launching edge, or never
        assert!(judged(echoed(2, -1.0, 1.8)).unwrap().1.unwrap().contains("no D edge came"));
        // the stored level wrong, or between the rails
        assert!(judged(echoed(2, 552e-12, 0.0)).unwrap().1.unwrap().contains("held 0.00 V where 1.80 V was launched"));
        assert!(judged(echoed(3, 552e-12, 0.9)).is_ok());
        // a run the deck judged otherwise, and a missing or garbled field
        assert!(judged(echoed(1, 950e-12, 1.8)).is_err());
        let missing = spice::parse_output("eptick own tc=1E-09 tn=5E-11 sk=-0 out=1 a01=5E-10\neptick done\n").unwrap();
        assert!(judge(&path, &circuit, cells, 1.8, &missing[0]).is_err());
        let garbled = echoed(1, 552e-12, 1.8).unwrap()[0].clone();
        let mut garbled = garbled;
        garbled.fields.insert("q13".into(), "high".into());
        assert!(judge(&path, &circuit, cells, 1.8, &garbled).is_err());
    }

    #[test]
    fn the_bound_run_is_expected_to_work_where_the_least_period_allows() {
        let (_, mut prediction) = phase2();
        // least 918 ps above a bound period of 748 ps: the run must fail
        assert!(!bound_expect(&prediction, 748e-12));
        // the other way round it must work, and on the same boundary within a femtosecond
        prediction.least_period = 700e-12;
        assert!(bound_expect(&prediction, 748e-12));
        prediction.least_period = 748e-12 + 0.9e-15;
        assert!(bound_expect(&prediction, 748e-12));
        prediction.least_period = 748e-12 + 1.1e-15;
        assert!(!bound_expect(&prediction, 748e-12));
    }
}
