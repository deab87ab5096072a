//! Repeatability of the flip-flop bench. Each point runs twice on the constraint bench, the
//! second time with the clock, D, the stop time and the measure windows all moved later by a
//! fraction of the step, and the deck echoes both clock-to-Q values and their difference.
//! ngspice puts a timepoint on every PWL corner and starts its step afresh there, so the two
//! runs agree to rounding unless the error control rather than the step limit picks the steps
//! (as it does with reltol at 1e-5). The shift never moves D against the clock, so it does not
//! show how clock-to-Q scatters with s.

use super::constraint::{layout, measure, Layout};
use super::ramp::Edge;
use super::Setting;
use crate::model::ConstraintPoint;
use crate::netlist::Subckt;
use crate::spice::{self, num, Deck, Outcome, Record};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// The two clock-to-Q values of a point must agree this closely.
pub const REPEAT_BOUND: f64 = 0.02e-12;

/// One point to run twice.
#[derive(Debug, Clone)]
pub struct RepeatPoint {
    pub id: usize,
    pub edge: Edge,
    pub s: f64,
    pub h: f64,
    /// the shift as a share of the time step, strictly between 0 and 1
    pub fraction: f64,
}

/// Both runs of one point as the deck echoed them.
#[derive(Debug, Clone, PartialEq)]
pub struct Repeat {
    pub id: usize,
    pub first: f64,
    pub second: f64,
    /// second minus first, subtracted by the deck before the echo. meas keeps seven digits
    /// of the crossing time, so once the clock edge lies past 10 ns this steps by 0.01 ps.
    pub difference: f64,
}

impl Repeat {
    pub fn holds(&self, bound: f64) -> bool {
        self.difference.abs() <= bound
    }
}

/// The same layout with every stimulus time moved later.
pub fn shifted(layout: &Layout, by: f64) -> Layout {
    Layout {
        t_init: layout.t_init + by,
        t_fall: layout.t_fall + by,
        t_edge: layout.t_edge + by,
        t_stop: layout.t_stop + by,
        ..layout.clone()
    }
}

/// How far the second run moves: a share of the step, never a whole step or none.
pub fn shift_of(point: &RepeatPoint, t_step: f64) -> Result<f64> {
    if !(point.fraction > 0.0 && point.fraction < 1.0) {
        bail!("repeat {}: the shift must be a share of the step strictly between 0 and 1, not {}", point.id, point.fraction);
    }
    Ok(point.fraction * t_step)
}

pub fn deck(setting: &Setting, subckt: &Subckt, clock_slew: f64, data_slew: f64, points: &[RepeatPoint]) -> Result<Deck> {
    let conditions = &setting.conditions;
    let layout = layout(conditions, clock_slew, data_slew)?;
    if points.is_empty() {
        bail!("a repeat deck needs at least one point");
    }
    let mut body = String::new();
    for point in points {
        let shift = shift_of(point, layout.t_step)?;
        let moved = shifted(&layout, shift);
        let (v0, v1, first) = measure(conditions, &layout, point.edge)?;
        let (_, _, second) = measure(conditions, &moved, point.edge)?;
        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("id".into(), point.id.to_string());
        params.insert("edge".into(), point.edge.name().into());
        params.insert("measure".into(), first);
        params.insert("measure_shifted".into(), second);
        for (key, value) in [
            ("data_ramp", layout.data_ramp[if point.edge == Edge::Rise { 0 } else { 1 }]),
            ("v0", v0),
            ("v1", v1),
            ("s", point.s),
            ("h", point.h),
            ("shift", shift),
            ("t_step", layout.t_step),
            ("t_stop", layout.t_stop),
            ("t_init", layout.t_init),
            ("t_fall", layout.t_fall),
            ("t_edge", layout.t_edge),
            ("t_stop_shifted", moved.t_stop),
            ("t_init_shifted", moved.t_init),
            ("t_fall_shifted", moved.t_fall),
            ("t_edge_shifted", moved.t_edge),
        ] {
            params.insert(key.into(), num(value));
        }
        body.push_str(&spice::render(spice::template("flop_repeat")?, &params)?);
    }

    let title = format!("{} repeat runs, clock slew {}, data slew {}", subckt.name, num(clock_slew), num(data_slew));
    let text = super::constraint::bench(setting, subckt, &layout, &title, body)?;
    Ok(Deck { name: format!("{} repeat {:.0}p/{:.0}p", subckt.name, clock_slew * 1e12, data_slew * 1e12), text })
}

/// The bench's repeatability on a characterised flip-flop: at the first slew pair of its
/// grid, each D edge far from the clock and at its setup, each run again shifted by 0.37 of
/// the step. Returns the repeats and a line for the report.
pub fn run(setting: &Setting, runner: &crate::spice::Runner, subckt: &Subckt, constraints: &[ConstraintPoint]) -> Result<(Vec<Repeat>, String)> {
    let first = constraints.iter().map(|p| (p.clock_slew, p.data_slew)).fold(None, |least: Option<(f64, f64)>, pair| match least {
        Some(l) if (l.0, l.1) <= pair => Some(l),
        _ => Some(pair),
    });
    let (clock, data) = first.ok_or_else(|| anyhow!("no constraint point to repeat"))?;
    let layout = layout(&setting.conditions, clock, data)?;
    let mut points = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let point = constraints
            .iter()
            .find(|p| p.edge == edge.name() && p.clock_slew == clock && p.data_slew == data)
            .ok_or_else(|| anyhow!("no D {} point at ({clock:e}, {data:e})", edge.name()))?;
        for s in [layout.s_far, point.setup] {
            points.push(RepeatPoint { id: points.len(), edge, s, h: layout.h_far, fraction: 0.37 });
        }
    }
    let deck = deck(setting, subckt, clock, data, &points)?;
    let output = runner.run(std::slice::from_ref(&deck)).pop().ok_or_else(|| anyhow!("the repeat deck gave no output"))??;
    let repeats = read(&output.records, &points)?;
    let worst = worst(&repeats).ok_or_else(|| anyhow!("no repeat was read"))?;
    let line = format!(
        "bench repeatability at ({:.0} ps, {:.0} ps): {} points, each D edge far from the clock and at its setup, run again with the stimulus 0.37 of the {:.1} ps step later; the largest change of clock-to-Q is {:.4} ps (bound 0.02 ps)",
        clock * 1e12,
        data * 1e12,
        repeats.len(),
        layout.t_step * 1e12,
        worst.difference.abs() * 1e12
    );
    if !worst.holds(REPEAT_BOUND) {
        bail!("{}: {line}, past the bound", subckt.name);
    }
    Ok((repeats, line))
}

/// Both runs of every point. A run that is missing, echoed twice, garbled or not captured
/// fails the whole reading, because it leaves no clock-to-Q to compare.
pub fn read(records: &[Record], points: &[RepeatPoint]) -> Result<Vec<Repeat>> {
    let mut repeats = Vec::new();
    for point in points {
        let id = point.id.to_string();
        let run = |which: &str| -> Result<&Record> {
            let mut found = records
                .iter()
                .filter(|r| r.kind == "repeat" && r.fields.get("id") == Some(&id) && r.fields.get("run").map(String::as_str) == Some(which));
            let record = found.next().ok_or_else(|| anyhow!("repeat {id}: no line for run {which}"))?;
            if found.next().is_some() {
                bail!("repeat {id}: run {which} echoed twice");
            }
            if record.text("edge")? != point.edge.name() {
                bail!("repeat {id}: run {which} is D {}, the point is D {}", record.text("edge")?, point.edge.name());
            }
            let outcome = record.outcome()?;
            if outcome != Outcome::Captured {
                bail!("repeat {id}: run {which} ended {}, so it has no clock-to-Q", outcome.name());
            }
            Ok(record)
        };
        let (laid, moved) = (run("0")?, run("1")?);
        let first = laid.value("dly")?;
        let second = moved.value("dly")?;
        let difference = moved.value("diff")?;
        // the values are echoed to six digits, the difference in full
        let rounding = 1e-5 * (first.abs() + second.abs());
        if (difference - (second - first)).abs() > rounding {
            bail!("repeat {id}: the echoed difference {difference:e} does not match {second:e} - {first:e}");
        }
        repeats.push(Repeat { id: point.id, first, second, difference });
    }
    Ok(repeats)
}

/// The repeat with the largest difference either way; of equal ones, the first.
pub fn worst(repeats: &[Repeat]) -> Option<&Repeat> {
    repeats.iter().fold(None, |worst: Option<&Repeat>, repeat| match worst {
        Some(w) if w.difference.abs() >= repeat.difference.abs() => Some(w),
        _ => Some(repeat),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record(fields: &[(&str, &str)]) -> Record {
        Record { kind: "repeat".into(), fields: fields.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect() }
    }

    fn point(id: usize) -> RepeatPoint {
        RepeatPoint { id, edge: Edge::Rise, s: 40e-12, h: 2e-9, fraction: 0.37 }
    }

    fn pair(id: &str, first: &str, second: &str, diff: &str) -> Vec<Record> {
        vec![
            record(&[("id", id), ("run", "0"), ("edge", "rise"), ("out", "1"), ("dly", first)]),
            record(&[("id", id), ("run", "1"), ("edge", "rise"), ("out", "1"), ("dly", second), ("diff", diff)]),
        ]
    }

    #[test]
    fn both_values_and_the_difference_are_read() {
        let records = pair("0", "1.93144E-10", "1.93151E-10", "7.2E-15");
        let repeats = read(&records, &[point(0)]).unwrap();
        assert_eq!(repeats, vec![Repeat { id: 0, first: 1.93144e-10, second: 1.93151e-10, difference: 7.2e-15 }]);
        assert!(repeats[0].holds(REPEAT_BOUND));
    }

    #[test]
    fn a_missing_run_fails() {
        let records = pair("0", "1.93144E-10", "1.93151E-10", "7.2E-15");
        assert!(read(&records[..1], &[point(0)]).unwrap_err().to_string().contains("no line for run 1"));
        assert!(read(&records[1..], &[point(0)]).unwrap_err().to_string().contains("no line for run 0"));
        assert!(read(&records, &[point(1)]).is_err());
        let mut twice = records.clone();
        twice.push(records[1].clone());
        assert!(read(&twice, &[point(0)]).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn a_garbled_run_fails() {
        for records in [
            pair("0", "1.93144E-1O", "1.93151E-10", "7.2E-15"),
            pair("0", "1.93144E-10", "nan", "7.2E-15"),
            pair("0", "1.93144E-10", "1.93151E-10", "x"),
            // a difference that the two values cannot give
            pair("0", "1.93144E-10", "1.93151E-10", "7.2E-13"),
        ] {
            assert!(read(&records, &[point(0)]).is_err(), "{records:?}");
        }
        let mut no_diff = pair("0", "1.93144E-10", "1.93151E-10", "7.2E-15");
        no_diff[1].fields.remove("diff");
        assert!(read(&no_diff, &[point(0)]).is_err());
        let mut other_edge = pair("0", "1.93144E-10", "1.93151E-10", "7.2E-15");
        other_edge[0].fields.insert("edge".into(), "fall".into());
        assert!(read(&other_edge, &[point(0)]).is_err());
    }

    #[test]
    fn a_run_that_did_not_capture_fails() {
        let mut records = pair("0", "1.93144E-10", "-1", "7.2E-15");
        records[1].fields.insert("out".into(), "3".into());
        assert!(read(&records, &[point(0)]).unwrap_err().to_string().contains("unresolved"));
    }

    #[test]
    fn the_bound_just_past_its_limit() {
        let at = Repeat { id: 0, first: 0.0, second: 0.0, difference: REPEAT_BOUND };
        let past = Repeat { difference: -REPEAT_BOUND * 1.001, ..at.clone() };
        assert!(at.holds(REPEAT_BOUND));
        assert!(!past.holds(REPEAT_BOUND));
    }

    #[test]
    fn worst_in_both_orders() {
        let small = Repeat { id: 0, first: 0.0, second: 0.0, difference: 0.005e-12 };
        let large = Repeat { id: 1, first: 0.0, second: 0.0, difference: -0.03e-12 };
        assert_eq!(worst(&[small.clone(), large.clone()]).map(|r| r.id), Some(1));
        assert_eq!(worst(&[large, small]).map(|r| r.id), Some(1));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn the_shift_is_a_share_of_the_step() {
        let step = 2e-12;
        assert!((shift_of(&point(0), step).unwrap() - 0.74e-12).abs() < 1e-27);
        for fraction in [0.0, 1.0, -0.37, 1.001, f64::NAN] {
            assert!(shift_of(&RepeatPoint { fraction, ..point(0) }, step).is_err(), "{fraction}");
        }
        assert!(shift_of(&RepeatPoint { fraction: 0.999, ..point(0) }, step).is_ok());
        assert!(shift_of(&RepeatPoint { fraction: 0.001, ..point(0) }, step).is_ok());
    }

    fn setting() -> Setting {
        super::super::testing::setting(40.0, 60.0)
    }

    #[test]
    fn the_first_run_is_the_searches_own() {
        let setting = setting();
        let flop = crate::netlist::find(".subckt nokit_flop CLK D VGND VNB VPB VPWR Q\n.ends\n", "nokit_flop").unwrap();
        let points = [point(0), RepeatPoint { id: 1, edge: Edge::Fall, s: 80e-12, h: 2e-9, fraction: 0.61 }];
        let repeat = deck(&setting, &flop, 10e-12, 20e-12, &points).unwrap().text;
        spice::check_control(&repeat).unwrap();
        let direct = super::super::constraint::direct_deck(&setting, &flop, 10e-12, 20e-12, &[(Edge::Rise, 40e-12, 2e-9), (Edge::Fall, 80e-12, 2e-9)]).unwrap().text;

        // the same bench, title apart
        let bench = |text: &str| text.lines().skip(1).take_while(|l| *l != ".control").collect::<Vec<_>>().join("\n");
        assert_eq!(bench(&repeat), bench(&direct));

        // each edge's first run measures as the searches do
        let measures = |text: &str| text.lines().filter(|l| l.starts_with("meas ") || l.starts_with("let dly")).map(String::from).collect::<Vec<_>>();
        let (ours, theirs) = (measures(&repeat), measures(&direct));
        assert_eq!(ours.len(), 2 * theirs.len());
        let half = theirs.len() / 2;
        assert_eq!(ours[..half], theirs[..half]);
        assert_eq!(ours[2 * half..3 * half], theirs[half..]);

        // the second run moves the clock, the measure windows and the stop time alike
        let layout = layout(&setting.conditions, 10e-12, 20e-12).unwrap();
        let moved = shifted(&layout, 0.37 * layout.t_step);
        assert!(repeat.contains(&format!("alterparam te = {}", num(moved.t_edge))));
        assert!(repeat.contains(&format!("trig at={}", num(moved.t_edge))));
        assert!(repeat.contains(&format!("tran {} {}", num(layout.t_step), num(moved.t_stop))));
        assert!(repeat.contains(&format!("from={}", num(moved.t_edge - layout.clock_ramp / 2.0))));
        // and puts the bench back for the next point
        assert!(repeat.contains(&format!("alterparam te = {}", num(layout.t_edge))));
    }

    #[test]
    fn every_stimulus_time_moves() {
        let layout = Layout {
            clock_ramp: 16e-12,
            data_ramp: [16e-12, 16e-12],
            t_init: 0.1e-9,
            t_fall: 1.1e-9,
            t_edge: 2.2e-9,
            t_stop: 4.2e-9,
            s_far: 1e-9,
            h_far: 2e-9,
            t_step: 2e-12,
        };
        let moved = shifted(&layout, 0.74e-12);
        for (a, b) in [(layout.t_init, moved.t_init), (layout.t_fall, moved.t_fall), (layout.t_edge, moved.t_edge), (layout.t_stop, moved.t_stop)] {
            assert!((b - a - 0.74e-12).abs() < 1e-24);
        }
        assert_eq!((moved.s_far, moved.h_far, moved.t_step, moved.clock_ramp), (layout.s_far, layout.h_far, layout.t_step, layout.clock_ramp));
    }
}
