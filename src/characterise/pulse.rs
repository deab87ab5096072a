//! Minimum pulse width of a clock pin. A pulse of width w (50 % to 50 %) must store a new D:
//! a high pulse of CLK or GATE, and for a flip-flop a low pulse between two rising edges too.
//! The pulse works where Q takes the new value no more than 10 % later than after a wide
//! pulse and keeps it. The width is bisected from the shortest pulse that reaches both rails,
//! because a narrower one is a runt; a cell that works there takes that width. The table runs
//! over the clock slews of the constraint grid with one more point where the ramp overtakes
//! the width the cell needs at the smallest slew, and is tested at seeded slews between.

use super::ramp::{full_swing, Edge};
use super::search::{bisection_text, search_verdict, Bisection, SearchLimits, Verdict};
use super::Setting;
use crate::cell::{ArcDesc, CellDesc};
use crate::model::{ArcModel, Table, TestPoint};
use crate::netlist::Subckt;
use crate::spice::{self, num, Deck, Record, Runner};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

/// Q may come this share later than after a wide pulse.
pub const DEGRADE_SHARE: f64 = 0.1;
/// Half-width of a bracket predicted from the width at the smallest slew. Five halvings take
/// it below the resolution with room to spare, since the echoed ends keep six digits.
pub const MARGIN: f64 = 3.75e-12;
/// Time after Q's crossing from which it must hold the new level within 10 % of vdd.
pub const SETTLE: f64 = 100e-12;
/// Time each part of the stimulus is given to settle before the next.
const GAP: f64 = 0.3e-9;
/// Each test slew must come within this of the table.
pub const BOUND: f64 = 5e-12;
const T_STEP: f64 = 2e-12;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Pulse {
    /// rise_constraint: the clock high between a rising and a falling edge
    High,
    /// fall_constraint: the clock low between a falling and a rising edge
    Low,
}

impl Pulse {
    pub fn table(self) -> &'static str {
        match self {
            Pulse::High => "rise_constraint",
            Pulse::Low => "fall_constraint",
        }
    }

    fn name(self) -> &'static str {
        match self {
            Pulse::High => "high",
            Pulse::Low => "low",
        }
    }

    fn of_table(table: &str) -> Result<Pulse> {
        match table {
            "rise_constraint" => Ok(Pulse::High),
            "fall_constraint" => Ok(Pulse::Low),
            other => bail!("a min_pulse_width arc has no {other} table"),
        }
    }
}

/// The pulses an arc asks for, from its tables. A latch is open while its enable is high,
/// so only a high pulse stores D.
pub fn pulses(desc: &CellDesc, arc: &ArcDesc) -> Result<Vec<Pulse>> {
    let mut pulses = arc.tables.iter().map(|t| Pulse::of_table(t)).collect::<Result<Vec<_>>>()?;
    pulses.sort();
    pulses.dedup();
    if desc.kind == "latch" && pulses.contains(&Pulse::Low) {
        bail!("{}: a latch open while {} is high stores nothing from a low pulse", desc.name, arc.related_pin);
    }
    if !matches!(desc.kind.as_str(), "flip_flop" | "latch") {
        bail!("{}: the pulse bench drives a flip-flop or a latch, not a {}", desc.name, desc.kind);
    }
    Ok(pulses)
}

/// The stimulus of one clock slew, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Layout {
    pub rise_ramp: f64,
    pub fall_ramp: f64,
    pub data_ramp: f64,
    /// the shortest pulse that reaches both rails, and the reference pulse
    pub least: f64,
    pub wide: f64,
    pub t1: f64,
    pub high: Schedule,
    pub low: Schedule,
    pub t_stop: f64,
}

/// The clock's edges after t1 and D's two edges, with every pulse as wide as the layout's.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Schedule {
    pub ta: f64,
    pub tb: f64,
    pub tc: f64,
    pub tdd: f64,
    pub tee: f64,
    pub td1: f64,
    pub td2: f64,
}

pub fn layout(setting: &Setting, clock_slew: f64, data_slew: f64) -> Result<Layout> {
    let conditions = &setting.conditions;
    let (rr, rf) = (full_swing(conditions, clock_slew, Edge::Rise)?, full_swing(conditions, clock_slew, Edge::Fall)?);
    let rd = full_swing(conditions, data_slew, Edge::Rise)?.max(full_swing(conditions, data_slew, Edge::Fall)?);
    let least = (rr + rf) / 2.0 + 1e-12;
    let wide = (3.0 * least).max(0.5e-9);
    let t1 = 0.1e-9 + rr / 2.0;

    // high pulses: D moves while the clock is low, and each pulse may be as wide as `wide`
    let ta = t1 + (rr + rf) / 2.0 + wide;
    let td1 = ta + (rf + rd) / 2.0 + GAP;
    let tb = td1 + (rd + rr) / 2.0 + GAP;
    let td2 = tb + (rr + rf) / 2.0 + wide + rd / 2.0 + GAP;
    let tdd = td2 + (rd + rr) / 2.0 + GAP;
    let high = Schedule { ta, tb, tc: tb + wide, tdd, tee: tdd + wide, td1, td2 };
    let high_end = tdd + wide + rf / 2.0 + 1e-9;

    // low pulses: D moves while the clock is high, and each low pulse ends at tb or tdd
    let td1 = t1 + (rr + rd) / 2.0 + GAP;
    let tb = td1 + (rd + rf) / 2.0 + wide + GAP;
    let td2 = tb + (rr + rd) / 2.0 + GAP;
    let tdd = td2 + (rd + rf) / 2.0 + wide + GAP;
    let tee = tdd + (rr + rf) / 2.0 + 0.5e-9;
    let low = Schedule { ta: tb - wide, tb, tc: tdd - wide, tdd, tee, td1, td2 };
    let low_end = tee + rf / 2.0 + 0.5e-9;

    Ok(Layout { rise_ramp: rr, fall_ramp: rf, data_ramp: rd, least, wide, t1, high, low, t_stop: high_end.max(low_end) })
}

/// One search of a deck: a clock slew and a pulse, with its bracket. Each run stores a
/// rising and then a falling D with two pulses of the same width, so the search finds the
/// worse of the two D edges.
#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    pub clock_slew: f64,
    pub pulse: Pulse,
    /// None: the wide bracket
    pub predicted: Option<f64>,
}

/// Outcome of one run: 1 when Q rises after tb and falls after tdd and holds each level after
/// it, 2 when the first capture fails, 3 when the second does, 4 when Q leaves a level it took;
/// d1 and d2 are Q's delays after tb and tdd.
fn measure(setting: &Setting) -> String {
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let rise = num(c.output_threshold_pct_rise / 100.0 * vdd);
    let fall = num(c.output_threshold_pct_fall / 100.0 * vdd);
    let band = num(0.1 * vdd);
    let high = num(vdd);
    let settle = num(SETTLE);
    [
        "let q1 = -1".to_string(),
        format!("meas tran q1 when v(q)={rise} rise=1 from=$&f1"),
        "let q2 = -1".to_string(),
        format!("meas tran q2 when v(q)={fall} fall=1 from=$&f2"),
        "let d1 = -1".to_string(),
        format!("meas tran d1 trig at=$&tbv targ v(q) val={rise} td=$&f1 rise=1"),
        "let d2 = -1".to_string(),
        format!("meas tran d2 trig at=$&tdv targ v(q) val={fall} td=$&f2 fall=1"),
        "let out = 2".to_string(),
        "if (q1 gt 0) and (q1 lt f2)\n  let out = 3\nend".to_string(),
        "if (out eq 3) and (q2 gt 0)".to_string(),
        "  let out = 1".to_string(),
        format!("  let a1 = q1 + {settle}"),
        format!("  let a2 = q2 + {settle}"),
        "  if (a1 lt f2) and (a2 lt tqe)".to_string(),
        "    meas tran h1lo min v(q) from=$&a1 to=$&f2".to_string(),
        "    meas tran h1hi max v(q) from=$&a1 to=$&f2".to_string(),
        "    meas tran h2lo min v(q) from=$&a2 to=$&tqe".to_string(),
        "    meas tran h2hi max v(q) from=$&a2 to=$&tqe".to_string(),
        format!("    if (abs(h1lo - {high}) gt {band}) or (abs(h1hi - {high}) gt {band}) or (h2lo gt {band}) or (h2hi gt {band})"),
        "      let out = 4".to_string(),
        "    end".to_string(),
        "  else".to_string(),
        "    let out = 4".to_string(),
        "  end".to_string(),
        "end".to_string(),
    ]
    .join("\n")
}

const PASS: &str = "(out eq 1) and (d1 le l1) and (d2 le l2)";

fn schedule_lines(layout: &Layout, pulse: Pulse) -> String {
    let s = match pulse {
        Pulse::High => layout.high,
        Pulse::Low => layout.low,
    };
    let mut out = String::new();
    for (name, value) in [("ta", s.ta), ("tb", s.tb), ("tc", s.tc), ("tdd", s.tdd), ("tee", s.tee), ("td1", s.td1), ("td2", s.td2)] {
        out.push_str(&format!("alterparam {name} = {}\n", num(value)));
    }
    out.push_str(&format!(
        "let const.tbv = {}\nlet const.tdv = {}\nlet const.f1 = {}\nlet const.f2 = {}\nlet const.tqe = {}\n",
        num(s.tb),
        num(s.tdd),
        num(s.tb - layout.rise_ramp / 2.0),
        num(s.tdd - layout.rise_ramp / 2.0),
        num(layout.t_stop - 10.0 * T_STEP)
    ));
    out
}

/// The bench's pins: clock, D and the output that gives the stored state.
#[derive(Debug, Clone)]
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub output: String,
}

/// The bracket a search starts from, inside the least and the wide pulse.
pub fn bracket(layout: &Layout, predicted: Option<f64>) -> [f64; 2] {
    match predicted {
        Some(p) => [(p - MARGIN).max(layout.least), (p + MARGIN).max(layout.least + 2.0 * MARGIN).min(layout.wide)],
        None => [layout.least, layout.wide],
    }
}

/// The deck of one cell's searches, in the order given; each clock slew opens with its
/// reference run, both pulses as wide as the layout's.
pub fn deck(setting: &Setting, subckt: &Subckt, pins: &Pins, data_slew: f64, searches: &[Search], limits: &SearchLimits, stage: &str) -> Result<Deck> {
    let measure = measure(setting);
    let mut text = String::new();
    let mut opened: Option<f64> = None;
    let mut data_ramp = 1e-11;
    for (id, search) in searches.iter().enumerate() {
        let layout = layout(setting, search.clock_slew, data_slew)?;
        data_ramp = layout.data_ramp;
        if opened != Some(search.clock_slew) {
            opened = Some(search.clock_slew);
            text.push_str(&format!(
                "* clock slew {}: the reference pulses\necho \"eptick pwslew slew={}\"\nalterparam rr = {}\nalterparam rf = {}\nalterparam t1 = {}\n",
                num(search.clock_slew),
                num(search.clock_slew),
                num(layout.rise_ramp),
                num(layout.fall_ramp),
                num(layout.t1)
            ));
            text.push_str(&schedule_lines(&layout, Pulse::High));
            text.push_str(&format!(
                "reset\ntran {} {}\n{measure}\nlet const.n = n + 1\nlet const.l1 = -1\nlet const.l2 = -1\nif out eq 1\n  let const.l1 = {share}*d1\n  let const.l2 = {share}*d2\nend\necho \"eptick pwref out=$&out d1=$&d1 d2=$&d2\"\ndestroy all\n",
                num(T_STEP),
                num(layout.t_stop),
                share = num(1.0 + DEGRADE_SHARE)
            ));
        }

        // the pulse at its least width first, where the bracket reaches down to it
        let tag = search.pulse.name();
        let at = match search.pulse {
            Pulse::High => "let const.x = tbv + st\nalterparam tc = $&x\nlet const.x = tdv + st\nalterparam tee = $&x".to_string(),
            Pulse::Low => "let const.x = tbv - st\nalterparam ta = $&x\nlet const.x = tdv - st\nalterparam tc = $&x".to_string(),
        };
        text.push_str(&format!("* search {id}: {tag} pulses\n"));
        text.push_str(&schedule_lines(&layout, search.pulse));
        let first = bracket(&layout, search.predicted);
        text.push_str("let const.full = 0\n");
        if first[0] <= layout.least {
            text.push_str(&format!(
                "let const.st = {}\n{at}\nreset\ntran {} {}\n{measure}\nlet const.n = n + 1\nlet const.full = {PASS}\necho \"eptick pwfull edge={tag} w=$&st pass=$&full out=$&out d1=$&d1 d2=$&d2 l1=$&l1 l2=$&l2\"\ndestroy all\n",
                num(layout.least),
                num(T_STEP),
                num(layout.t_stop)
            ));
        }
        let bisection = Bisection {
            what: "minimum pulse width",
            kind: "pw",
            edge: tag,
            var: "w",
            measure: &measure,
            after: "",
            pass: PASS,
            fields: "d1=$&d1 d2=$&d2 l1=$&l1 l2=$&l2",
            result: "found",
            guard: "(full eq 0) and (l1 gt 0)",
            predicted: None,
            wide: [layout.least, layout.wide],
            t_step: T_STEP,
            t_stop: layout.t_stop,
            signed: None,
        };
        let brackets = [num(first[0]), num(first[1]), num(layout.least), num(layout.wide)];
        text.push_str(&bisection_text(&bisection, &at, &brackets, limits)?);
        text.push('\n');
    }
    let instance = subckt.instance("x1", |port| {
        crate::netlist::supply_node(port).or_else(|| {
            if port == pins.clock || port == pins.data {
                Some(port.to_lowercase())
            } else if port == pins.output {
                Some("q".into())
            } else {
                None
            }
        })
    })?;
    let mut params: BTreeMap<String, String> = BTreeMap::new();
    params.insert("title".into(), format!("{} minimum pulse width, {stage}, {} searches", subckt.name, searches.len()));
    params.insert("models".into(), setting.models.display().to_string());
    params.insert("section".into(), setting.section.clone());
    params.insert("subckt".into(), subckt.text.clone());
    params.insert("temp".into(), num(setting.conditions.nom_temperature));
    params.insert("vdd".into(), num(setting.conditions.nom_voltage));
    params.insert("data_ramp".into(), num(data_ramp));
    params.insert("load".into(), num(setting.constraint_load));
    params.insert("clock".into(), pins.clock.to_lowercase());
    params.insert("instance".into(), instance);
    params.insert("searches".into(), text);
    let text = spice::guard_tran(&spice::render(spice::template("pulse_width")?, &params)?)?;
    Ok(Deck { name: format!("{} pulse width {stage}", subckt.name), text })
}

/// What one search found.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub width: f64,
    /// the cell works at the shortest full-swing pulse
    pub least: bool,
    pub transients: usize,
}

/// Each search of a deck, judged from its echoed lines in the order the deck ran them. A deck
/// out of order fails whole; a search that found nothing fails alone.
pub fn read(records: &[Record], setting: &Setting, data_slew: f64, searches: &[Search], limits: &SearchLimits) -> Result<Vec<Result<Found>>> {
    let mut at = 0;
    let mut reference: Option<(f64, Option<(f64, f64)>)> = None;
    let mut found = Vec::new();
    let next = |at: &mut usize, kind: &str| -> Result<Record> {
        let record = records.get(*at).ok_or_else(|| anyhow!("the deck ends where an `eptick {kind}` line is due"))?;
        if record.kind != kind {
            bail!("an `eptick {}` line stands where `eptick {kind}` is due", record.kind);
        }
        *at += 1;
        Ok(record.clone())
    };
    for search in searches {
        let layout = layout(setting, search.clock_slew, data_slew)?;
        let tag = search.pulse.name();
        let mut transients = 0;
        if reference.map(|r| r.0) != Some(search.clock_slew) {
            let head = next(&mut at, "pwslew")?;
            let slew = head.value("slew")?;
            if (slew - search.clock_slew).abs() > 1e-6 * search.clock_slew {
                bail!("the deck opens clock slew {} where {} is due", head.text("slew")?, num(search.clock_slew));
            }
            let line = next(&mut at, "pwref")?;
            transients += 1;
            let delays = (line.value("out")? == 1.0).then(|| -> Result<(f64, f64)> { Ok((line.value("d1")?, line.value("d2")?)) }).transpose()?;
            reference = Some((search.clock_slew, delays));
        }
        let delays = reference.expect("opened above").1;
        let limits_of = delays.map(|(d1, d2)| ((1.0 + DEGRADE_SHARE) * d1, (1.0 + DEGRADE_SHARE) * d2));
        let judged = |record: &Record| -> Result<bool> {
            let (l1, l2) = (record.value("l1")?, record.value("l2")?);
            let (e1, e2) = limits_of.unwrap_or((-1.0, -1.0));
            let same = |a: f64, b: f64| (a - b).abs() <= 1e-5 * b.abs() + 1e-18;
            if !same(l1, e1) || !same(l2, e2) {
                bail!("{tag} pulses: the deck's limits {l1:e} and {l2:e} are not 1.1 times the reference delays");
            }
            Ok(record.value("out")? == 1.0 && record.value("d1")? <= l1 && record.value("d2")? <= l2)
        };
        let near = |record: &Record| -> Result<bool> {
            let close = |d: f64, l: f64| (d - l).abs() <= 1e-5 * l.abs();
            Ok(close(record.value("d1")?, record.value("l1")?) || close(record.value("d2")?, record.value("l2")?))
        };
        let mut full = false;
        if bracket(&layout, search.predicted)[0] <= layout.least {
            let line = next(&mut at, "pwfull")?;
            transients += 1;
            if line.text("edge")? != tag {
                bail!("a least-width run of {} pulses stands where {tag} is due", line.text("edge")?);
            }
            full = line.flag("pass")?;
            if judged(&line)? != full && !near(&line)? {
                bail!("{tag} pulses: the deck and its echoed values disagree on the least-width run");
            }
        }
        let mut steps = Vec::new();
        while records.get(at).is_some_and(|r| r.kind == "pw") {
            steps.push(next(&mut at, "pw")?);
        }
        let result = next(&mut at, "pwresult")?;
        transients += steps.len();
        if steps.iter().chain(std::iter::once(&result)).any(|r| r.fields.get("edge").map(String::as_str) != Some(tag)) {
            bail!("{tag} pulses: a line of another search stands among its own");
        }
        let outcome = (|| -> Result<Found> {
            if delays.is_none() {
                bail!("the reference pulses did not store both D edges");
            }
            if full {
                if !steps.is_empty() {
                    bail!("the bisection ran after the least-width pulses had worked");
                }
                return Ok(Found { width: layout.least, least: true, transients });
            }
            let refs: Vec<&Record> = steps.iter().collect();
            let at_least = |r: &Record| r.value("w").is_ok_and(|w| (w - layout.least).abs() <= 1e-6 * layout.least);
            let all_pass = steps.iter().all(|r| r.flag("pass").unwrap_or(false));
            match search_verdict(&refs, &result, "w", judged, near, limits)? {
                Verdict::Found(width) => Ok(Found { width, least: false, transients }),
                // widened down to the shortest full-swing pulse, which works as well
                Verdict::EndsAgree if all_pass && steps.iter().any(at_least) => Ok(Found { width: layout.least, least: true, transients }),
                Verdict::EndsAgree => bail!("the bracket's ends agree"),
                Verdict::OutOfSteps => bail!("the bisection ran out of steps"),
            }
        })()
        .with_context(|| format!("{tag} pulses at clock slew {} ps", clock_ps(search.clock_slew)));
        found.push(outcome);
    }
    if let Some(extra) = records.get(at) {
        if extra.kind != "done" {
            bail!("an `eptick {}` line follows the last search", extra.kind);
        }
    }
    Ok(found)
}

fn clock_ps(slew: f64) -> String {
    format!("{:.1}", slew * 1e12)
}

/// Where a line of widths through (`slew`, `width`) with `slope` meets the shortest
/// full-swing pulse, which grows in proportion to the slew: the knee past which the ramp
/// sets the width. None where the two do not meet between `first` and `last`.
pub fn knee(slew: f64, width: f64, slope: f64, first: f64, last: f64, least_at: impl Fn(f64) -> Result<f64>) -> Result<Option<f64>> {
    let (y0, y1) = (least_at(first)?, least_at(last)?);
    let rate = (y1 - y0) / (last - first);
    let offset = y0 - rate * first;
    if rate <= slope {
        return Ok(None);
    }
    let at = (width - slope * slew - offset) / (rate - slope);
    Ok((at > first * 1.05 && at < last / 1.05).then_some(at))
}

/// One seeded slew inside each interval of the index, between 10 % and 90 % of it.
pub fn test_slews(index: &[f64], seed: u64) -> Vec<f64> {
    let mut random = super::nldm::Seeded::new(seed);
    index.windows(2).map(|w| w[0] + (0.1 + 0.8 * random.unit()) * (w[1] - w[0])).collect()
}

/// Takes the widths of a deck's searches, or the first failure.
fn keep(results: Vec<(Search, Result<Found>)>, widths: &mut BTreeMap<(u64, Pulse), f64>, transients: &mut usize) -> std::result::Result<(), String> {
    for (search, result) in results {
        let found = result.map_err(|error| format!("{error:#}"))?;
        *transients += found.transients;
        widths.insert((search.clock_slew.to_bits(), search.pulse), found.width);
    }
    Ok(())
}

/// The arc of one cell with its tables and tests, or the reason it is left out.
pub struct Measured {
    pub arc: std::result::Result<ArcModel, String>,
    pub notes: Vec<String>,
    pub transients: usize,
}

/// Measures the arc: the smallest clock slew from the wide brackets, then the rest of the
/// index and the test slews from brackets predicted by the first.
#[allow(clippy::too_many_arguments)]
pub fn characterise(
    setting: &Setting,
    runner: &Runner,
    subckt: &Subckt,
    desc: &CellDesc,
    arc: &ArcDesc,
    clock_slews: &[f64],
    data_slew: f64,
    seed: u64,
) -> Result<Measured> {
    let limits = SearchLimits::default();
    let pulses = pulses(desc, arc)?;
    let (data, state) = match (&desc.ff, &desc.latch) {
        (Some(ff), _) => (ff.next_state.clone(), ff.state[0].clone()),
        (_, Some(latch)) => (latch.data_in.clone(), latch.state[0].clone()),
        _ => bail!("{}: no D pin", desc.name),
    };
    let output = desc
        .pins
        .iter()
        .find(|p| p.direction == "output" && p.function.as_deref() == Some(state.as_str()))
        .ok_or_else(|| anyhow!("{}: no output gives the state {state}", desc.name))?;
    let pins = Pins { clock: arc.related_pin.clone(), data, output: output.name.clone() };
    let (first, last) = match (clock_slews.first(), clock_slews.last()) {
        (Some(&f), Some(&l)) => (f, l),
        _ => bail!("the job gives no clock slews"),
    };
    let plan = |slews: &[(f64, Pulse)], predicted: &BTreeMap<Pulse, f64>| -> Vec<Search> {
        let mut order: Vec<(f64, Pulse)> = slews.to_vec();
        order.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
        order.dedup();
        order.into_iter().map(|(clock_slew, pulse)| Search { clock_slew, pulse, predicted: predicted.get(&pulse).copied() }).collect()
    };
    let mut transients = 0;
    let mut widths: BTreeMap<(u64, Pulse), f64> = BTreeMap::new();
    let key = |slew: f64| slew.to_bits();
    let run = |slews: &[(f64, Pulse)], predicted: &BTreeMap<Pulse, f64>, stage: &str| -> Result<Vec<(Search, Result<Found>)>> {
        let searches = plan(slews, predicted);
        let deck = deck(setting, subckt, &pins, data_slew, &searches, &limits, stage)?;
        let output = runner.run(std::slice::from_ref(&deck)).pop().expect("one deck")?;
        let records: Vec<Record> = output.records.into_iter().filter(|r| r.kind != "retry").collect();
        let found = read(&records, setting, data_slew, &searches, &limits)?;
        Ok(searches.into_iter().zip(found).collect())
    };
    let least_at = |slew: f64| -> Result<f64> { Ok(layout(setting, slew, data_slew)?.least) };
    let failed = |reason: String, transients: usize| Ok(Measured { arc: Err(reason), notes: vec![], transients });

    // the smallest slew, from the wide brackets
    let firsts: Vec<(f64, Pulse)> = pulses.iter().map(|&p| (first, p)).collect();
    if let Err(reason) = keep(run(&firsts, &BTreeMap::new(), "first slew")?, &mut widths, &mut transients) {
        return failed(reason, transients);
    }
    let at_first: BTreeMap<Pulse, f64> = pulses.iter().map(|&p| (p, widths[&(key(first), p)])).collect();

    // each pulse's knee where the ramp takes over, a point halfway to it, and the last slew
    let mut indices: BTreeMap<Pulse, Vec<f64>> = BTreeMap::new();
    let mut wanted = Vec::new();
    for &pulse in &pulses {
        let mut index = vec![first];
        if let Some(at) = knee(first, at_first[&pulse], 0.0, first, last, least_at)? {
            index.push((first * at).sqrt());
            index.push(at);
        }
        index.push(last);
        wanted.extend(index[1..].iter().map(|&s| (s, pulse)));
        indices.insert(pulse, index);
    }
    if let Err(reason) = keep(run(&wanted, &at_first, "index")?, &mut widths, &mut transients) {
        return failed(reason, transients);
    }

    // A width that still grows with the slew puts the knee further out: one more point where
    // the line through the two points below it meets the ramp.
    let mut wanted = Vec::new();
    for &pulse in &pulses {
        let index = indices.get_mut(&pulse).expect("each pulse has its index");
        if index.len() == 4 {
            let (mid, at) = (index[1], index[2]);
            let (w_mid, w_at) = (widths[&(key(mid), pulse)], widths[&(key(at), pulse)]);
            if w_at > least_at(at)? + 0.5e-12 {
                let slope = (w_at - w_mid) / (at - mid);
                if let Some(further) = knee(at, w_at, slope, at, last, least_at)? {
                    index.insert(3, further);
                    wanted.push((further, pulse));
                }
            }
        }
    }

    // seeded tests inside each interval of the final index, with the last points
    let mut tests = BTreeMap::new();
    for (k, &pulse) in pulses.iter().enumerate() {
        let drawn = test_slews(&indices[&pulse], seed.wrapping_add(k as u64));
        wanted.extend(drawn.iter().map(|&s| (s, pulse)));
        tests.insert(pulse, drawn);
    }
    if let Err(reason) = keep(run(&wanted, &at_first, "tests")?, &mut widths, &mut transients) {
        return failed(reason, transients);
    }
    let width_at = |slew: f64, pulse: Pulse| widths[&(key(slew), pulse)];

    let mut tables = Vec::new();
    let mut test_points = Vec::new();
    let mut notes = Vec::new();
    let mut beyond = Vec::new();
    for &pulse in &pulses {
        let index = &indices[&pulse];
        let values: Vec<f64> = index.iter().map(|&s| width_at(s, pulse)).collect();
        for &slew in &tests[&pulse] {
            let predicted = crate::table::interpolate_1d(index, &values, slew)?;
            let measured = width_at(slew, pulse);
            if (predicted - measured).abs() > BOUND {
                beyond.push(format!("{} at clock slew {} ps: table {:.2} ps, search {:.2} ps", pulse.table(), clock_ps(slew), predicted * 1e12, measured * 1e12));
            }
            test_points.push(TestPoint { table: pulse.table().into(), x: slew, y: 0.0, predicted, measured });
        }
        notes.push(format!(
            "minimum pulse width, {} pulse ({}): {} ps at clock slews {} ps",
            pulse.name(),
            pulse.table(),
            values.iter().map(|v| format!("{:.2}", v * 1e12)).collect::<Vec<_>>().join(", "),
            index.iter().map(|&s| clock_ps(s)).collect::<Vec<_>>().join(", ")
        ));
        tables.push(Table { name: pulse.table().into(), index_1: index.clone(), index_2: vec![], values: values.iter().map(|&v| vec![v]).collect() });
    }
    let worst = test_points.iter().map(|t| (t.predicted - t.measured).abs()).fold(0.0, f64::max);
    notes.push(format!("minimum pulse width tests: {} figures at seeded clock slews, worst {:.2} ps (bound 5 ps), {transients} transients", test_points.len(), worst * 1e12));
    if !beyond.is_empty() {
        return Ok(Measured { arc: Err(format!("test slews beyond the 5 ps bound: {}", beyond.join("; "))), notes, transients });
    }
    let model = ArcModel {
        related_pin: arc.related_pin.clone(),
        pin: arc.pin.clone(),
        timing_type: arc.timing_type.clone(),
        timing_sense: None,
        tables,
        side_state: Default::default(),
        test_points,
        contamination: None,
    };
    Ok(Measured { arc: Ok(model), notes, transients })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::testing;

    const PS: f64 = 1e-12;

    fn record(kind: &str, fields: &[(&str, f64)]) -> Record {
        Record { kind: kind.into(), fields: fields.iter().map(|(k, v)| (k.to_string(), format!("{v:e}"))).collect() }
    }

    fn tagged(kind: &str, tag: &str, fields: &[(&str, f64)]) -> Record {
        let mut r = record(kind, fields);
        r.fields.insert("edge".into(), tag.into());
        r
    }

    fn desc(kind: &str, tables: &[&str]) -> (CellDesc, ArcDesc) {
        let text = format!(
            r#"
            name = "cell_p"
            kind = "{kind}"
            pins = [
                {{ name = "CLK", direction = "input", clock = true }},
                {{ name = "D", direction = "input" }},
                {{ name = "Q", direction = "output", function = "IQ" }},
            ]
            [[arcs]]
            related_pin = "CLK"
            pin = "CLK"
            timing_type = "min_pulse_width"
            tables = {tables:?}
            "#
        );
        let desc: CellDesc = toml::from_str(&text).unwrap();
        let arc = desc.arcs[0].clone();
        (desc, arc)
    }

    #[test]
    fn the_pulses_an_arc_asks_for() {
        let (flop, arc) = desc("flip_flop", &["fall_constraint", "rise_constraint"]);
        assert_eq!(pulses(&flop, &arc).unwrap(), [Pulse::High, Pulse::Low]);
        let (latch, arc) = desc("latch", &["rise_constraint"]);
        assert_eq!(pulses(&latch, &arc).unwrap(), [Pulse::High]);
        let (latch, arc) = desc("latch", &["rise_constraint", "fall_constraint"]);
        assert!(format!("{:#}", pulses(&latch, &arc).unwrap_err()).contains("low pulse"));
        let (gate, arc) = desc("combinational", &["rise_constraint"]);
        assert!(pulses(&gate, &arc).is_err());
        let (flop, arc) = desc("flip_flop", &["cell_rise"]);
        assert!(pulses(&flop, &arc).is_err());
    }

    /// Every breakpoint of both sources after the one before, at the least and the widest
    /// pulse, and the run long enough for both.
    #[test]
    fn the_stimulus_stays_in_order() {
        let setting = testing::setting(50.0, 50.0);
        for clock_slew in [10.0 * PS, 100.0 * PS, 500.0 * PS, 1500.0 * PS] {
            let l = layout(&setting, clock_slew, 10.0 * PS).unwrap();
            let (rr, rf, rd) = (l.rise_ramp, l.fall_ramp, l.data_ramp);
            for w in [l.least, l.wide] {
                let high = [(l.t1, rr), (l.high.ta, rf), (l.high.tb, rr), (l.high.tb + w, rf), (l.high.tdd, rr), (l.high.tdd + w, rf)];
                let low = [(l.t1, rr), (l.low.tb - w, rf), (l.low.tb, rr), (l.low.tdd - w, rf), (l.low.tdd, rr), (l.low.tee, rf)];
                for (edges, s) in [(high, l.high), (low, l.low)] {
                    let mut last = 0.0;
                    for (t, ramp) in edges {
                        assert!(t - ramp / 2.0 > last, "slew {clock_slew:e}, w {w:e}: an edge at {t:e} overlaps the one before");
                        last = t + ramp / 2.0;
                    }
                    assert!(last < l.t_stop);
                    // D moves between the edges that must not take it and those that must
                    assert!(s.td1 - rd / 2.0 > edges[1].0 + rf / 2.0 || s.td1 + rd / 2.0 < edges[1].0 - rf / 2.0);
                    assert!(s.td1 + rd / 2.0 < edges[2].0 - rr / 2.0 && s.td2 - rd / 2.0 > edges[2].0 + rr / 2.0);
                    assert!(s.td2 + rd / 2.0 < edges[4].0 - rr / 2.0);
                }
            }
            assert!((l.least - ((rr + rf) / 2.0 + PS)).abs() < 1e-18);
        }
    }

    #[test]
    fn the_knee_where_the_ramp_takes_over() {
        // the least pulse is 2 s + 1 ps: a flat 101 ps meets it at 50 ps
        let least = |s: f64| -> Result<f64> { Ok(2.0 * s + PS) };
        let at = knee(10.0 * PS, 101.0 * PS, 0.0, 10.0 * PS, 500.0 * PS, least).unwrap().unwrap();
        assert!((at - 50.0 * PS).abs() < 1e-18, "{at:e}");
        // a width rising 0.5 ps a ps from 101 ps at 50 ps: 101 + 0.5 (s - 50) = 2 s + 1, s = 50
        let at = knee(50.0 * PS, 101.0 * PS, 0.5, 10.0 * PS, 500.0 * PS, least).unwrap().unwrap();
        assert!((at - 50.0 * PS).abs() < 1e-18, "{at:e}");
        let at = knee(50.0 * PS, 131.0 * PS, 0.5, 10.0 * PS, 500.0 * PS, least).unwrap().unwrap();
        assert!((at - 70.0 * PS).abs() < 1e-18, "{at:e}");
        // just past each end of the grid, and a width that grows as fast as the ramp
        assert_eq!(knee(10.0 * PS, 2.0 * 10.5 * PS + PS, 0.0, 10.0 * PS, 500.0 * PS, least).unwrap(), None);
        assert!(knee(10.0 * PS, 2.0 * 10.6 * PS + PS, 0.0, 10.0 * PS, 500.0 * PS, least).unwrap().is_some());
        assert_eq!(knee(10.0 * PS, 2.0 * 480.0 * PS + PS, 0.0, 10.0 * PS, 500.0 * PS, least).unwrap(), None);
        assert!(knee(10.0 * PS, 2.0 * 470.0 * PS + PS, 0.0, 10.0 * PS, 500.0 * PS, least).unwrap().is_some());
        assert_eq!(knee(10.0 * PS, 101.0 * PS, 2.0, 10.0 * PS, 500.0 * PS, least).unwrap(), None);
    }

    #[test]
    fn test_slews_fall_inside_each_interval() {
        let index = [10.0 * PS, 59.0 * PS, 500.0 * PS];
        let slews = test_slews(&index, 4130);
        assert_eq!(slews.len(), 2);
        for (slew, w) in slews.iter().zip(index.windows(2)) {
            let share = (slew - w[0]) / (w[1] - w[0]);
            assert!((0.1..=0.9).contains(&share), "{share}");
        }
        assert_eq!(slews, test_slews(&index, 4130));
    }

    #[test]
    fn a_predicted_bracket_stays_inside_the_wide_one() {
        let setting = testing::setting(50.0, 50.0);
        let l = layout(&setting, 100.0 * PS, 10.0 * PS).unwrap();
        assert_eq!(bracket(&l, None), [l.least, l.wide]);
        let p = l.least + 20.0 * PS;
        assert_eq!(bracket(&l, Some(p)), [p - MARGIN, p + MARGIN]);
        let low = bracket(&l, Some(l.least - 30.0 * PS));
        assert_eq!(low, [l.least, l.least + 2.0 * MARGIN]);
        // five halvings leave the predicted bracket below the resolution
        assert!(2.0 * MARGIN / 32.0 < SearchLimits::default().resolution * 0.99);
    }

    /// A deck's lines for one clock slew: a reference with Q delays of 200 ps and 180 ps, then
    /// the high pulses' steps.
    fn lines(slew: f64, steps: &[(f64, bool)], full: Option<bool>, result: (bool, f64, f64)) -> Vec<Record> {
        let (l1, l2) = (1.1 * 200.0 * PS, 1.1 * 180.0 * PS);
        let mut out = vec![record("pwslew", &[("slew", slew)]), record("pwref", &[("out", 1.0), ("d1", 200.0 * PS), ("d2", 180.0 * PS)])];
        let step = |kind: &str, w: f64, pass: bool| {
            let d1 = if pass { 210.0 * PS } else { 230.0 * PS };
            tagged(kind, "high", &[("w", w), ("pass", pass as u8 as f64), ("out", 1.0), ("d1", d1), ("d2", 185.0 * PS), ("l1", l1), ("l2", l2), ("end", 0.0)])
        };
        let setting = testing::setting(50.0, 50.0);
        let least = layout(&setting, slew, 10.0 * PS).unwrap().least;
        if let Some(pass) = full {
            out.push(step("pwfull", least, pass));
        }
        out.extend(steps.iter().map(|&(w, pass)| step("pw", w, pass)));
        out.push(tagged("pwresult", "high", &[("ok", result.0 as u8 as f64), ("lo", result.1), ("hi", result.2), ("steps", steps.len() as f64)]));
        out.push(record("done", &[]));
        out
    }

    fn one(slew: f64, predicted: Option<f64>) -> Vec<Search> {
        vec![Search { clock_slew: slew, pulse: Pulse::High, predicted }]
    }

    #[test]
    fn a_search_is_read_from_its_steps() {
        let setting = testing::setting(50.0, 50.0);
        let limits = SearchLimits::default();
        let slew = 10.0 * PS;
        let l = layout(&setting, slew, 10.0 * PS).unwrap();
        let p = 100.0 * PS;

        // found by bisection from a predicted bracket
        let (lo, hi) = (p - 0.1 * PS, p + 0.1 * PS);
        let records = lines(slew, &[(p, true), (lo, false), (hi, true)], None, (true, lo, hi));
        let found = read(&records, &setting, 10.0 * PS, &one(slew, Some(p)), &limits).unwrap();
        let found = found[0].as_ref().unwrap();
        assert!(!found.least && (found.width - hi).abs() < 1e-18 && found.transients == 4);

        // the least pulse works, so no bisection runs
        let records = lines(slew, &[], Some(true), (false, l.least, l.least + 2.0 * MARGIN));
        let found = read(&records, &setting, 10.0 * PS, &one(slew, None), &limits).unwrap();
        let found = found[0].as_ref().unwrap();
        assert!(found.least && found.width == l.least && found.transients == 2);

        // widened down to the least pulse, which works too
        let records = lines(slew, &[(p, true), (p - MARGIN, true), (l.least, true)], None, (false, l.least, p - MARGIN));
        let found = read(&records, &setting, 10.0 * PS, &one(slew, Some(p)), &limits).unwrap();
        assert!(found[0].as_ref().unwrap().least);

        // every step failing finds nothing, and that search alone fails
        let records = lines(slew, &[(p, false), (p + MARGIN, false)], None, (false, p, p + MARGIN));
        let found = read(&records, &setting, 10.0 * PS, &one(slew, Some(p)), &limits).unwrap();
        assert!(format!("{:#}", found[0].as_ref().unwrap_err()).contains("ends agree"));
    }

    #[test]
    fn a_deck_that_disagrees_with_itself_fails() {
        let setting = testing::setting(50.0, 50.0);
        let limits = SearchLimits::default();
        let slew = 10.0 * PS;
        let p = 100.0 * PS;
        let good = lines(slew, &[(p, true), (p - 0.1 * PS, false), (p + 0.1 * PS, true)], None, (true, p - 0.1 * PS, p + 0.1 * PS));
        let searches = one(slew, Some(p));

        // a step echoed as a pass whose delay is over its limit
        let mut lying = good.clone();
        lying[2].fields.insert("d1".into(), format!("{:e}", 260.0 * PS));
        assert!(format!("{:#}", read(&lying, &setting, 10.0 * PS, &searches, &limits).unwrap()[0].as_ref().unwrap_err()).contains("took it as"));

        // limits that are not 1.1 times the reference
        let mut wrong = good.clone();
        wrong[1].fields.insert("d1".into(), format!("{:e}", 100.0 * PS));
        assert!(read(&wrong, &setting, 10.0 * PS, &searches, &limits).unwrap()[0].is_err());

        // a missing reference, a garbled value and a missing result fail the deck
        let mut missing = good.clone();
        missing.remove(1);
        assert!(read(&missing, &setting, 10.0 * PS, &searches, &limits).is_err());
        let mut garbled = good.clone();
        garbled[2].fields.insert("w".into(), "fast".into());
        assert!(read(&garbled, &setting, 10.0 * PS, &searches, &limits).unwrap()[0].is_err());
        let mut cut = good.clone();
        cut.truncate(5);
        assert!(read(&cut, &setting, 10.0 * PS, &searches, &limits).is_err());

        // a step of another search among its own
        let mut mixed = good.clone();
        mixed[3].fields.insert("edge".into(), "low".into());
        assert!(read(&mixed, &setting, 10.0 * PS, &searches, &limits).is_err());

        // a reference that stores nothing fails its searches
        let mut kept = good;
        kept[1].fields.insert("out".into(), "2".into());
        assert!(read(&kept, &setting, 10.0 * PS, &searches, &limits).unwrap()[0].is_err());
    }
}
