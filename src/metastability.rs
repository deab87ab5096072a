//! The metastability report, build/reports/metastability.md, read back from the models a run
//! wrote: the resolution time constant of each flip-flop, and the pushout fit of every setup
//! search beside it.

use crate::cell::CellDesc;
use crate::characterise::resolution::{DISTANCES, LEAST_PUSHOUT, RESIDUAL_BOUND, RESOLUTION};
use crate::characterise::{constraint::FIT_SPAN, latch::PUSHOUT_SHARE};
use crate::job::Job;
use crate::model::{CellModel, ConstraintPoint, Resolution};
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

fn pushout_section(out: &mut String, model: &CellModel) -> Result<()> {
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

/// The resolution time constant of each D edge, with every run its fit took. A failed
/// measurement stands in the table with its reason.
fn resolution_section(out: &mut String, model: &CellModel) -> Result<()> {
    let resolutions = resolutions(model)?;
    writeln!(out, "| D edge before the clock | clock slew ps | data slew ps | τs ps | a ps | tm ps | worst residual ps | tcq0 ps | transients |")?;
    writeln!(out, "|---|---|---|---|---|---|---|---|---|")?;
    for r in &resolutions {
        let (clock, data) = (ps(r.clock_slew), ps(r.data_slew));
        match &r.measured {
            Ok(fit) => writeln!(
                out,
                "| {} | {clock} | {data} | {} | {} | {:.5} | {:.3} | {} | {} |",
                r.edge,
                ps(fit.tau),
                ps(fit.a),
                fit.tm * 1e12,
                fit.worst_residual * 1e12,
                ps(fit.tcq0),
                fit.transients
            )?,
            Err(reason) => writeln!(out, "| {} | {clock} | {data} | FAILED: {reason} | | | | | |", r.edge)?,
        }
    }
    writeln!(out)?;
    writeln!(out, "| D edge before the clock | s - tm ps | tcq ps | law ps |")?;
    writeln!(out, "|---|---|---|---|")?;
    for r in &resolutions {
        if let Ok(fit) = &r.measured {
            for &(distance, tcq) in &fit.points {
                let law = fit.a - fit.tau * (distance / 1e-12).ln();
                writeln!(out, "| {} | {:.4} | {} | {} |", r.edge, distance * 1e12, ps(tcq), ps(law))?;
            }
        }
    }
    writeln!(out)?;
    Ok(())
}

/// The resolution measurements of a flip-flop model, both D edges.
pub fn resolutions(model: &CellModel) -> Result<Vec<&Resolution>> {
    let mut found = Vec::new();
    for edge in ["rise", "fall"] {
        let mine: Vec<&Resolution> = model.resolution.iter().filter(|r| r.edge == edge).collect();
        match mine.as_slice() {
            [one] => found.push(*one),
            [] => bail!("{}: the model keeps no resolution time constant for D {edge}; characterise the cell again", model.name),
            _ => bail!("{}: the model keeps {} resolution time constants for D {edge}", model.name, mine.len()),
        }
    }
    if let Some(other) = model.resolution.iter().find(|r| r.edge != "rise" && r.edge != "fall") {
        bail!("{}: a resolution time constant for D edge {:?}", model.name, other.edge);
    }
    Ok(found)
}

/// The report's text from the models in the build folder.
pub fn report(build: &Path, job: &Job, cells: &Path, summary: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Metastability of the flip-flops\n")?;
    writeln!(out, "Made by `eptick run` or `eptick characterise` of job {} from the models it wrote. {summary}.\n", job.name)?;
    writeln!(
        out,
        "Close to the capture boundary tm, clock-to-Q follows the small-signal law of Sequential Circuit Design, \
         section \"Latch Design\", tDQ = τs [ln ΔV - ln a(0)], where the offset a(0) that the master latch starts \
         from grows in proportion to s - tm. Here s is the time D settles before the clock. We write the law \
         tcq = a - τs ln((s - tm)/1 ps), so a is the law's clock-to-Q 1 ps past tm. At the first constraint slew \
         pair of the job, each D edge of a flip-flop is measured in one deck. A bisection on the outcome finds tm \
         to {:.5} ps, starting from the setup search's boundary, clock-to-Q is run {} ps past it, and τs and a \
         are fitted to those runs by least squares. τs is the resolution time constant of the master latch, the \
         figure to size a synchroniser with. A boundary search that does not close, a run that does not capture, \
         a run more than {:.0} ps from the fitted law, or a run pushed out less than {LEAST_PUSHOUT} τs past tcq0 \
         fails the measurement, which then stands in the table with its reason.\n",
        RESOLUTION * 1e12,
        DISTANCES.iter().map(|d| format!("{}", d * 1e12)).collect::<Vec<_>>().join(", "),
        RESIDUAL_BOUND * 1e12
    )?;
    writeln!(
        out,
        "No window Tw of D times is given. The law gives only its capture half, the D times from tm to \
         tm + 1 ps e^((a - t)/τs) whose Q crosses later than t after the clock. D settling just before tm leaves \
         Q at its old value, and the bench measures no settling time there, so the other half is not measured.\n"
    )?;
    writeln!(
        out,
        "Every setup search of a flip-flop also fits the same law, as tcq = a - τ ln((s - tm)/1 ps), to the \
         points it visited within {FIT_SPAN} of its least D-to-Q point in ln(s - tm), with tm the setup \
         search's own boundary (found to 0.25 ps). At the least D-to-Q point tcq falls with slope exactly -1, so \
         the log slope there equals setup less tm, and this τ is nearly that distance (the column setup less tm). Its \
         points lie where Q is pushed out by about the setup criterion, several picoseconds past tm, where the \
         curve is far flatter in ln(s - tm) than it is near tm. This τ is therefore not the resolution time \
         constant and must not be used to size a synchroniser. It serves as the second calculation of the \
         setup, which lies at tm + τ by the law.\n"
    )?;
    for name in &job.cells {
        let desc = CellDesc::load(&cells.join(format!("{name}.toml")))?;
        match desc.kind.as_str() {
            "flip_flop" | "clock_gate" => {
                writeln!(out, "## {name}\n")?;
                let model = crate::output::read_model(build, name)?;
                if !job.wants("constraints") {
                    writeln!(out, "The job ran no setup searches (it is limited to {}), so it measured no τs and fitted no pushout.\n", job.only.join(", "))?;
                    continue;
                }
                writeln!(out, "### Resolution time constant\n")?;
                if desc.kind == "flip_flop" {
                    resolution_section(&mut out, &model)?;
                } else {
                    writeln!(out, "Not measured for a clock gate.\n")?;
                }
                writeln!(out, "### Pushout fit of the setup searches\n")?;
                pushout_section(&mut out, &model)?;
            }
            "latch" => {
                writeln!(out, "## {name}\n")?;
                writeln!(
                    out,
                    "No τ is given for this latch. Its setup comes from the plateau rule (D to Q at most {:.1} tpdq \
                     while the latch is open), so its searches fit no pushout curve, and its resolution time constant \
                     is not measured.\n",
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
        CellModel { name: "flop".into(), area: 20.0, capacitances: vec![], arcs: vec![], constraints: points, excluded: vec![], contours: vec![], resolution: vec![] }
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
        pushout_section(&mut out, &m).unwrap();
        assert!(out.contains("| rise | 3 | 8.00 | (10.0 ps, 10.0 ps) | 9.00 | (10.0 ps, 10.0 ps) | 11.00 |"), "{out}");
        assert!(out.contains("| fall | 1 | 16.00 |"), "{out}");
        assert!(out.contains("| rise | 10.00 | 10.00 | 8.00 | 30.00 | 213.00 | 8.00 |"), "{out}");
    }

    #[test]
    fn a_model_without_a_fit_fails() {
        let mut out = String::new();
        // no fitted a, as in a model written before it was kept
        assert!(pushout_section(&mut out, &model(vec![point("rise", 9e-12, None, "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
        // a τ of zero is what the latch rule writes, never a fit
        assert!(pushout_section(&mut out, &model(vec![point("rise", 0.0, Some(2e-10), "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
        assert!(pushout_section(&mut out, &model(vec![point("rise", f64::NAN, Some(2e-10), "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
        // latch points only, or one D edge missing
        assert!(pushout_section(&mut out, &model(vec![point("rise", 0.0, None, "latch")])).is_err());
        assert!(pushout_section(&mut out, &model(vec![point("rise", 9e-12, Some(2e-10), "flop")])).is_err());
        assert!(pushout_section(&mut out, &model(vec![point("up", 9e-12, Some(2e-10), "flop"), point("fall", 16e-12, Some(2e-10), "flop")])).is_err());
    }
    fn resolved(edge: &str, tau: Option<f64>) -> Resolution {
        let measured = match tau {
            Some(tau) => Ok(crate::model::ResolutionFit {
                tm: 29.612078e-12,
                tm_width: 1.8e-17,
                tau,
                a: 240.16e-12,
                points: vec![(5e-15, 240.16e-12 - tau * (0.005f64).ln()), (1e-13, 240.25e-12 - tau * (0.1f64).ln())],
                worst_residual: 0.133e-12,
                tcq0: 181.17e-12,
                transients: 19,
            }),
            None => Err("the run 0.0200 ps past the boundary ended kept".to_string()),
        };
        Resolution { edge: edge.into(), clock_slew: 1e-11, data_slew: 1e-11, measured }
    }

    #[test]
    fn the_resolution_section_gives_each_edge_or_its_failure() {
        let mut m = model(vec![]);
        m.resolution = vec![resolved("fall", None), resolved("rise", Some(44.4e-12))];
        let mut out = String::new();
        resolution_section(&mut out, &m).unwrap();
        // rise first whatever the order kept
        let rise = out.find("| rise | 10.00 | 10.00 | 44.40 | 240.16 | 29.61208 | 0.133 | 181.17 | 19 |").expect(&out);
        let fall = out.find("| fall | 10.00 | 10.00 | FAILED: the run 0.0200 ps past the boundary ended kept |").expect(&out);
        assert!(rise < fall);
        // each run beside the law
        assert!(out.contains("| rise | 0.0050 | 475.41 | 475.41 |"), "{out}");
        assert!(out.contains("| rise | 0.1000 | 342.48 | 342.39 |"), "{out}");
        assert!(!out.contains("| fall | 0.0050"));
    }

    #[test]
    fn a_model_without_both_resolutions_fails() {
        let mut out = String::new();
        let mut m = model(vec![]);
        assert!(resolution_section(&mut out, &m).unwrap_err().to_string().contains("characterise the cell again"));
        m.resolution = vec![resolved("rise", Some(44e-12))];
        assert!(resolution_section(&mut out, &m).is_err());
        m.resolution = vec![resolved("rise", Some(44e-12)), resolved("fall", Some(41e-12)), resolved("rise", Some(45e-12))];
        assert!(resolution_section(&mut out, &m).unwrap_err().to_string().contains("2 resolution time constants"));
        m.resolution = vec![resolved("rise", Some(44e-12)), resolved("fall", Some(41e-12)), resolved("up", Some(45e-12))];
        assert!(resolution_section(&mut out, &m).is_err());
    }
}
