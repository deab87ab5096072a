//! The pushout fit of every flip-flop setup search, read back from the models a run wrote,
//! as build/reports/metastability.md gives it.

use crate::cell::CellDesc;
use crate::characterise::{constraint::FIT_SPAN, latch::PUSHOUT_SHARE};
use crate::job::Job;
use crate::model::{CellModel, ConstraintPoint};
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;
use std::path::Path;

/// Positions of the least, median and largest of a list. Of equal values the first is
/// taken, and an even count gives the two middle positions, whose mean is the median.
#[derive(Debug, PartialEq)]
pub struct Spread {
    pub least: usize,
    pub median: Vec<usize>,
    pub largest: usize,
}

pub fn spread(values: &[f64]) -> Result<Spread> {
    if values.is_empty() {
        bail!("no values to take a spread of");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("the value {bad} is not finite");
    }
    let mut order: Vec<usize> = (0..values.len()).collect();
    order.sort_by(|&a, &b| values[a].partial_cmp(&values[b]).unwrap());
    let least = order[0];
    let largest = (1..values.len()).fold(0, |best, k| if values[k] > values[best] { k } else { best });
    let n = values.len();
    let median = if n % 2 == 1 { vec![order[n / 2]] } else { vec![order[n / 2 - 1], order[n / 2]] };
    Ok(Spread { least, median, largest })
}

/// The flip-flop points of a model, each with a usable fit.
pub fn fitted_points<'a>(model: &'a CellModel) -> Result<Vec<(&'a ConstraintPoint, f64)>> {
    let points: Vec<&ConstraintPoint> = model.constraints.iter().filter(|p| p.rule == "flop").collect();
    if points.is_empty() {
        bail!("{}: the model holds no flip-flop setup search", model.name);
    }
    points
        .into_iter()
        .map(|p| {
            let at = format!("{}: D {} at ({:.1} ps, {:.1} ps)", model.name, p.edge, p.clock_slew * 1e12, p.data_slew * 1e12);
            let a = p.fit_a.ok_or_else(|| anyhow!("{at}: the model keeps no fitted a; characterise the cell again"))?;
            if !(p.fit_tau > 0.0) || !p.fit_tau.is_finite() || !a.is_finite() {
                bail!("{at}: the fit's τ {:e} and a {a:e} are no fit", p.fit_tau);
            }
            if p.edge != "rise" && p.edge != "fall" {
                bail!("{at}: the D edge is neither rise nor fall");
            }
            Ok((p, a))
        })
        .collect()
}

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn pair(point: &ConstraintPoint) -> String {
    format!("({:.1} ps, {:.1} ps)", point.clock_slew * 1e12, point.data_slew * 1e12)
}

fn flop_section(out: &mut String, model: &CellModel) -> Result<()> {
    let points = fitted_points(model)?;
    writeln!(out, "| D edge before the clock | pairs | least τ ps | at (clock slew, data slew) | median τ ps | at | largest τ ps | at |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|")?;
    for edge in ["rise", "fall"] {
        let mine: Vec<&ConstraintPoint> = points.iter().filter(|(p, _)| p.edge == edge).map(|(p, _)| *p).collect();
        if mine.is_empty() {
            bail!("{}: no D {edge} setup search in the model", model.name);
        }
        let taus: Vec<f64> = mine.iter().map(|p| p.fit_tau).collect();
        let spread = spread(&taus)?;
        let median = spread.median.iter().map(|&k| taus[k]).sum::<f64>() / spread.median.len() as f64;
        let median_at: Vec<String> = spread.median.iter().map(|&k| pair(mine[k])).collect();
        writeln!(
            out,
            "| {edge} | {} | {} | {} | {} | {} | {} | {} |",
            mine.len(),
            ps(taus[spread.least]),
            pair(mine[spread.least]),
            ps(median),
            median_at.join(" and "),
            ps(taus[spread.largest]),
            pair(mine[spread.largest])
        )?;
    }
    writeln!(out)?;
    writeln!(out, "| D edge before the clock | clock slew ps | data slew ps | τ ps | tm ps | a ps | setup less tm ps |")?;
    writeln!(out, "|---|---|---|---|---|---|---|")?;
    for edge in ["rise", "fall"] {
        for (p, a) in points.iter().filter(|(p, _)| p.edge == edge) {
            writeln!(out, "| {edge} | {} | {} | {} | {} | {} | {} |", ps(p.clock_slew), ps(p.data_slew), ps(p.fit_tau), ps(p.tm), ps(*a), ps(p.setup - p.tm))?;
        }
    }
    writeln!(out)?;
    Ok(())
}

/// The report's text from the models in the build folder.
pub fn report(build: &Path, job: &Job, cells: &Path, summary: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Pushout fit of the flip-flop setup searches\n")?;
    writeln!(out, "Made by `eptick run` or `eptick characterise` of job {} from the models it wrote. {summary}.\n", job.name)?;
    writeln!(
        out,
        "Every setup search of a flip-flop fits the small-signal law of Sequential Circuit Design, section \
         \"Latch Design\", tcq = a - τ ln((s - tm)/1 ps), to the points it visited within {FIT_SPAN} of its least \
         D-to-Q point in ln(s - tm). Here s is the time D settles before the clock, tm is the capture boundary \
         and a is the fitted clock-to-Q at s = tm + 1 ps. The tables give τ, tm and a for every constraint slew \
         pair, with the least, median and largest τ of each D edge.\n"
    )?;
    writeln!(
        out,
        "Note what τ measures. At the least D-to-Q point tcq falls with slope exactly -1, so the log slope there \
         equals setup less tm, and the fit returns nearly that distance (the last column). Its points lie within \
         a factor e^{FIT_SPAN} of that distance from tm, where Q is pushed out by about the setup criterion, and \
         not in the metastable region a synchroniser settles from, where the curve is steeper in ln(s - tm). \
         This τ is therefore not the resolution time constant of the master latch, and it must not be used to \
         size a synchroniser (see the pending row plan:metastability_tau). For the same reason no window Tw of \
         D times is given, because the fitted law would place it where the law does not hold.\n"
    )?;
    for name in &job.cells {
        let desc = CellDesc::load(&cells.join(format!("{name}.toml")))?;
        match desc.kind.as_str() {
            "flip_flop" | "clock_gate" => {
                writeln!(out, "## {name}\n")?;
                flop_section(&mut out, &crate::output::read_model(build, name)?)?;
            }
            "latch" => {
                writeln!(out, "## {name}\n")?;
                writeln!(
                    out,
                    "No τ is given for this latch. Its setup comes from the plateau rule (D to Q at most {:.1} tpdq \
                     while the latch is open), so its searches fit no pushout curve.\n",
                    1.0 + PUSHOUT_SHARE
                )?;
            }
            _ => {}
        }
    }
    Ok(out)
}

pub fn write_report(build: &Path, job: &Job, cells: &Path, summary: &str) -> Result<()> {
    let text = report(build, job, cells, summary)?;
    let path = build.join("reports/metastability.md");
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_in_both_orders() {
        let up = spread(&[8.0, 9.0, 12.0]).unwrap();
        assert_eq!(up, Spread { least: 0, median: vec![1], largest: 2 });
        let down = spread(&[12.0, 9.0, 8.0]).unwrap();
        assert_eq!(down, Spread { least: 2, median: vec![1], largest: 0 });
        // an even count gives both middle values
        assert_eq!(spread(&[4.0, 1.0, 3.0, 2.0]).unwrap().median, vec![3, 2]);
        // of equal values the first
        let equal = spread(&[5.0, 7.0, 5.0, 7.0, 6.0]).unwrap();
        assert_eq!((equal.least, equal.largest, equal.median.clone()), (0, 1, vec![4]));
        assert_eq!(spread(&[3.0]).unwrap(), Spread { least: 0, median: vec![0], largest: 0 });
    }

    #[test]
    fn a_spread_of_nothing_or_of_garbage_fails() {
        assert!(spread(&[]).is_err());
        assert!(spread(&[1.0, f64::NAN]).is_err());
        assert!(spread(&[f64::INFINITY]).is_err());
    }

    fn point(edge: &str, tau: f64, a: Option<f64>, rule: &str) -> ConstraintPoint {
        ConstraintPoint {
            edge: edge.into(),
            clock_slew: 1e-11,
            data_slew: 1e-11,
            tcq0: 180e-12,
            tm: 30e-12,
            setup: 30e-12 + tau,
            pushout: 12e-12,
            hold: -30e-12,
            fit_setup: 30e-12 + tau,
            fit_tau: tau,
            fit_a: a,
            transients: 30,
            rule: rule.into(),
        }
    }

    fn model(points: Vec<ConstraintPoint>) -> CellModel {
        CellModel { name: "flop".into(), area: 20.0, capacitances: vec![], arcs: vec![], constraints: points, excluded: vec![], contours: vec![] }
    }

    #[test]
    fn the_flop_section_names_least_median_and_largest() {
        let m = model(vec![
            point("rise", 9e-12, Some(213e-12), "flop"),
            point("rise", 8e-12, Some(213e-12), "flop"),
            point("rise", 11e-12, Some(213e-12), "flop"),
            point("fall", 16e-12, Some(214e-12), "flop"),
        ]);
        let mut out = String::new();
        flop_section(&mut out, &m).unwrap();
        assert!(out.contains("| rise | 3 | 8.00 | (10.0 ps, 10.0 ps) | 9.00 | (10.0 ps, 10.0 ps) | 11.00 |"), "{out}");
        assert!(out.contains("| fall | 1 | 16.00 |"), "{out}");
        assert!(out.contains("| rise | 10.00 | 10.00 | 8.00 | 30.00 | 213.00 | 8.00 |"), "{out}");
    }

    #[test]
    fn a_model_without_a_fit_fails() {
        let mut out = String::new();
        // no fitted a, as in a model written before it was kept
        assert!(flop_section(&mut out, &model(vec![point("rise", 9e-12, None, "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
        // a τ of zero is what the latch rule writes, never a fit
        assert!(flop_section(&mut out, &model(vec![point("rise", 0.0, Some(2e-10), "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
        assert!(flop_section(&mut out, &model(vec![point("rise", f64::NAN, Some(2e-10), "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
        // latch points only, or one D edge missing
        assert!(flop_section(&mut out, &model(vec![point("rise", 0.0, None, "latch")])).is_err());
        assert!(flop_section(&mut out, &model(vec![point("rise", 9e-12, Some(2e-10), "flop")])).is_err());
        assert!(flop_section(&mut out, &model(vec![point("up", 9e-12, Some(2e-10), "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
    }
}
