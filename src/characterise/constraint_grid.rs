//! The constraint grid of one flip-flop or latch. The kit's 3 by 3 slew grid is searched
//! first, from wide brackets. Each round then searches the centres and edge midpoints of the
//! grid cells, from brackets predicted by the corners around them, and halves the interval
//! whose centre misses bilinear interpolation by the most, up to the job's cap. Seeded
//! pairs drawn inside the final grid, and the job's fixed pairs, then test the tables.

use super::refine;
use super::search::{pair_records, Pair, Predicted, SearchLimits};
use super::{constraint, latch, ramp::Edge, Setting};
use crate::model::{ConstraintPoint, Table, TestPoint};
use crate::netlist::Subckt;
use crate::spice::{Deck, Runner};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// Half the 5 ps bound: a centre that interpolation misses by more calls for a split.
pub const TARGET: f64 = 2.5e-12;
/// The bound at the test pairs.
pub const BOUND: f64 = 5e-12;
/// Slew pairs a deck carries, so one model load serves several.
pub const PAIRS_PER_DECK: usize = 3;
/// Half-width of a predicted bracket: at least this, and a twentieth of the spread of the
/// corners it was predicted from. In the CI run of 34121c9 the searches ended within 3.5 ps
/// of the predicted value nine times in ten, and a miss costs one end and a wider bracket.
pub const LEAST_MARGIN: f64 = 4e-12;
pub const SPREAD_SHARE: f64 = 0.05;

/// The four constraint tables in the order `values` gives them.
pub const TABLES: [(&str, &str); 4] =
    [("setup", "rise_constraint"), ("setup", "fall_constraint"), ("hold", "rise_constraint"), ("hold", "fall_constraint")];

/// Which bench a cell's searches run on.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Bench {
    Flop,
    Latch,
}

impl Bench {
    pub fn of(kind: &str) -> Result<Bench> {
        match kind {
            "flip_flop" => Ok(Bench::Flop),
            "latch" => Ok(Bench::Latch),
            other => bail!("no constraint bench for a {other} cell"),
        }
    }

    pub fn deck(self, setting: &Setting, subckt: &Subckt, pairs: &[Pair], limits: &SearchLimits, widen: u32) -> Result<Deck> {
        match self {
            Bench::Flop => constraint::pairs_deck(setting, subckt, pairs, limits, widen, None),
            Bench::Latch => latch::pairs_deck(setting, subckt, pairs, limits, None),
        }
    }

    /// One D edge of one slew pair, or why its searches gave no result.
    pub fn read(self, records: &[crate::spice::Record], edge: Edge, clock: f64, data: f64, limits: &SearchLimits) -> Result<std::result::Result<ConstraintPoint, String>> {
        Ok(match self {
            Bench::Flop => constraint::read_edge(records, edge, clock, data, limits)?.map_err(|f| format!("{f:?}")),
            Bench::Latch => latch::read_edge(records, edge, clock, data, limits)?,
        })
    }

    /// The value a predicted bracket centres on: the capture boundary of a flip-flop, the
    /// setup of a latch.
    fn bracketed(self, point: &ConstraintPoint) -> f64 {
        match self {
            Bench::Flop => point.tm,
            Bench::Latch => point.setup,
        }
    }
}

/// Both D edges measured at one slew pair.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub rise: ConstraintPoint,
    pub fall: ConstraintPoint,
}

impl Measured {
    /// The four tables' values: a table's setup is that of its own D edge, its hold that of
    /// the edge back after the clock.
    pub fn values(&self) -> [f64; 4] {
        [self.rise.setup, self.fall.setup, self.fall.hold, self.rise.hold]
    }

    fn edge(&self, edge: Edge) -> &ConstraintPoint {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

/// Every slew pair searched so far, by position.
#[derive(Debug, Clone, Default)]
pub struct PairSet {
    pub measured: BTreeMap<(u64, u64), Measured>,
}

impl PairSet {
    pub fn get(&self, clock: f64, data: f64) -> Option<&Measured> {
        self.measured.get(&(clock.to_bits(), data.to_bits()))
    }

    pub fn insert(&mut self, clock: f64, data: f64, measured: Measured) {
        self.measured.insert((clock.to_bits(), data.to_bits()), measured);
    }

    /// From the searched points of a model, both edges at each pair.
    pub fn from_points(points: &[ConstraintPoint]) -> PairSet {
        let mut set = PairSet::default();
        for rise in points.iter().filter(|p| p.edge == "rise") {
            if let Some(fall) = points.iter().find(|p| p.edge == "fall" && p.clock_slew == rise.clock_slew && p.data_slew == rise.data_slew) {
                set.insert(rise.clock_slew, rise.data_slew, Measured { rise: rise.clone(), fall: fall.clone() });
            }
        }
        set
    }

    /// The reference clock-to-Q of a D edge at this clock slew, from the measured pair of
    /// the nearest data slew (the lower of two as near). With D settled a nanosecond before
    /// the clock, the data slew moves it by 0.04 ps at most over the CI grid, so a pair
    /// need not run its own.
    pub fn reference(&self, edge: Edge, clock: f64, data: f64) -> Option<f64> {
        self.measured
            .iter()
            .filter(|((c, _), _)| *c == clock.to_bits())
            .map(|((_, d), m)| (f64::from_bits(*d), m.edge(edge).tcq0))
            .min_by(|a, b| (a.0 - data).abs().total_cmp(&(b.0 - data).abs()).then(a.0.total_cmp(&b.0)))
            .map(|(_, tcq0)| tcq0)
    }

    pub fn points(&self) -> Vec<ConstraintPoint> {
        self.measured.values().flat_map(|m| [m.rise.clone(), m.fall.clone()]).collect()
    }
}

/// The interval of a rising axis that holds `value`, the last one for its top end.
fn interval(axis: &[f64], value: f64) -> Option<usize> {
    if axis.len() < 2 || value < axis[0] || value > axis[axis.len() - 1] {
        return None;
    }
    Some(axis.windows(2).position(|w| value <= w[1]).unwrap_or(axis.len() - 2))
}

/// Brackets for both edges at (clock, data), bilinear in the measured corners of the grid
/// cell that holds it; none where a corner is not measured yet.
pub fn predict(bench: Bench, clocks: &[f64], datas: &[f64], set: &PairSet, clock: f64, data: f64) -> [Option<Predicted>; 2] {
    let (Some(i), Some(j)) = (interval(clocks, clock), interval(datas, data)) else { return [None, None] };
    let corners: Option<Vec<&Measured>> = [(i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)].iter().map(|&(a, b)| set.get(clocks[a], datas[b])).collect();
    let Some(corners) = corners else { return [None, None] };
    let u = (clock - clocks[i]) / (clocks[i + 1] - clocks[i]);
    let v = (data - datas[j]) / (datas[j + 1] - datas[j]);
    let blend = |f: &dyn Fn(&Measured) -> f64| {
        let c: Vec<f64> = corners.iter().map(|m| f(m)).collect();
        let value = (1.0 - u) * (1.0 - v) * c[0] + u * (1.0 - v) * c[1] + (1.0 - u) * v * c[2] + u * v * c[3];
        let spread = c.iter().copied().fold(f64::NEG_INFINITY, f64::max) - c.iter().copied().fold(f64::INFINITY, f64::min);
        (value, spread)
    };
    about(bench, set, clock, data, &blend)
}

/// Brackets for both edges at (clock, data) from the measured pairs at the same clock slew:
/// the pair itself where it was measured, or a straight line between the nearest data slews
/// either side of it. None where the clock slew has no pairs on both sides.
pub fn predict_at_clock(bench: Bench, set: &PairSet, clock: f64, data: f64) -> [Option<Predicted>; 2] {
    let row: Vec<(f64, &Measured)> = set.measured.iter().filter(|((c, _), _)| *c == clock.to_bits()).map(|((_, d), m)| (f64::from_bits(*d), m)).collect();
    let below = row.iter().filter(|(d, _)| *d <= data).max_by(|a, b| a.0.total_cmp(&b.0));
    let above = row.iter().filter(|(d, _)| *d >= data).min_by(|a, b| a.0.total_cmp(&b.0));
    let (Some(&(d0, m0)), Some(&(d1, m1))) = (below, above) else { return [None, None] };
    let v = if d1 > d0 { (data - d0) / (d1 - d0) } else { 0.0 };
    let line = |f: &dyn Fn(&Measured) -> f64| ((1.0 - v) * f(m0) + v * f(m1), (f(m1) - f(m0)).abs());
    about(bench, set, clock, data, &line)
}

/// Brackets for both edges about the values `estimate` gives from measured pairs, each
/// with the spread of the pairs it drew on.
fn about(bench: Bench, set: &PairSet, clock: f64, data: f64, estimate: &dyn Fn(&dyn Fn(&Measured) -> f64) -> (f64, f64)) -> [Option<Predicted>; 2] {
    let mut out = [None, None];
    for (k, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
        let (setup, setup_spread) = estimate(&|m| bench.bracketed(m.edge(edge)));
        let (hold, hold_spread) = estimate(&|m| m.edge(edge).hold);
        let margin = LEAST_MARGIN.max(SPREAD_SHARE * setup_spread.max(hold_spread));
        let mut predicted = Predicted::about(setup, hold, margin);
        if bench == Bench::Flop {
            predicted.least = Some(estimate(&|m| m.edge(edge).setup - m.edge(edge).tm).0);
            predicted.reference = set.reference(edge, clock, data);
        }
        out[k] = Some(predicted);
    }
    out
}

/// The pairs as decks of a few pairs each, with their predicted brackets.
pub fn decks(
    bench: Bench,
    setting: &Setting,
    subckt: &Subckt,
    clocks: &[f64],
    datas: &[f64],
    set: &PairSet,
    wanted: &[(f64, f64)],
    limits: &SearchLimits,
) -> Result<Vec<(Vec<(f64, f64)>, Deck)>> {
    // pairs of one clock slew share a deck where they can, and with it their reference runs
    let mut wanted = wanted.to_vec();
    wanted.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
    wanted
        .chunks(PAIRS_PER_DECK)
        .map(|group| {
            let pairs: Vec<Pair> = group
                .iter()
                .map(|&(clock, data)| {
                    let [rise, fall] = predict(bench, clocks, datas, set, clock, data);
                    Pair { clock_slew: clock, data_slew: data, edges: vec![(Edge::Rise, rise), (Edge::Fall, fall)] }
                })
                .collect();
            Ok((group.to_vec(), bench.deck(setting, subckt, &pairs, limits, 0)?))
        })
        .collect()
}

/// Search the wanted pairs, a few to a deck; a pair whose bracket ends agree even at the wide
/// bracket is searched again alone from a wider one, twice at most. Returns the pairs and,
/// for each, both edges or why they failed.
pub fn search(
    bench: Bench,
    setting: &Setting,
    subckt: &Subckt,
    runner: &Runner,
    clocks: &[f64],
    datas: &[f64],
    set: &PairSet,
    wanted: &[(f64, f64)],
    limits: &SearchLimits,
) -> Result<Vec<((f64, f64), std::result::Result<Measured, String>)>> {
    let groups = decks(bench, setting, subckt, clocks, datas, set, wanted, limits)?;
    let outputs = runner.run(&groups.iter().map(|(_, deck)| deck.clone()).collect::<Vec<_>>());
    let mut results = Vec::new();
    for ((group, deck), output) in groups.iter().zip(outputs) {
        // a failed deck fails its pairs, and the cell is left out with the reason
        let output = match output {
            Ok(output) => output,
            Err(error) => {
                results.extend(group.iter().map(|&pair| (pair, Err(format!("deck failed: {error:#}")))));
                continue;
            }
        };
        for (id, &(clock, data)) in group.iter().enumerate() {
            let records = pair_records(&output.records, id).map_err(|e| anyhow!("{}: {e}", deck.name))?;
            results.push(((clock, data), read_checked(bench, &records, clock, data, limits)));
        }
    }
    // wider brackets for pairs whose ends agreed
    for widen in 1..3u32 {
        let again: Vec<usize> = results.iter().enumerate().filter(|(_, (_, r))| r.as_ref().is_err_and(|e| e.contains("EndsAgree"))).map(|(k, _)| k).collect();
        if again.is_empty() {
            break;
        }
        let decks = again
            .iter()
            .map(|&k| {
                let (clock, data) = results[k].0;
                bench.deck(setting, subckt, &[Pair::wide(clock, data)], limits, widen)
            })
            .collect::<Result<Vec<_>>>()?;
        for (&k, output) in again.iter().zip(runner.run(&decks)) {
            let (clock, data) = results[k].0;
            let output = match output {
                Ok(output) => output,
                Err(error) => {
                    results[k].1 = Err(format!("deck failed: {error:#}"));
                    continue;
                }
            };
            let records = pair_records(&output.records, 0)?;
            results[k].1 = read_checked(bench, &records, clock, data, limits);
        }
    }
    Ok(results)
}

/// A pair whose lines disagree with themselves fails like a failed search, with the reason,
/// and the cell is left out; the job goes on.
fn read_checked(bench: Bench, records: &[crate::spice::Record], clock: f64, data: f64, limits: &SearchLimits) -> std::result::Result<Measured, String> {
    match read_pair(bench, records, clock, data, limits) {
        Ok(result) => result,
        Err(error) => Err(format!("the deck's lines disagree: {error:#}")),
    }
}

fn read_pair(bench: Bench, records: &[crate::spice::Record], clock: f64, data: f64, limits: &SearchLimits) -> Result<std::result::Result<Measured, String>> {
    let rise = bench.read(records, Edge::Rise, clock, data, limits)?;
    let fall = bench.read(records, Edge::Fall, clock, data, limits)?;
    Ok(match (rise, fall) {
        (Ok(rise), Ok(fall)) => Ok(Measured { rise, fall }),
        (Err(e), _) => Err(format!("D rise: {e}")),
        (_, Err(e)) => Err(format!("D fall: {e}")),
    })
}

/// How far a prediction misses its target, as a factor.
pub fn factor(predicted: f64, measured: f64) -> f64 {
    (predicted - measured).abs() / TARGET
}

/// One round of refinement: the values of each axis it measured, its worst centre and every
/// cell's centre errors.
#[derive(Debug, Clone)]
pub struct Round {
    pub clocks: usize,
    pub datas: usize,
    pub worst: Option<refine::Worst>,
    pub centres: Vec<refine::Centre>,
}

/// A worst centre's table and place, as the report names them.
pub fn where_worst(worst: &refine::Worst) -> String {
    format!("{} {} at ({:.1} ps, {:.1} ps)", TABLES[worst.table].0, TABLES[worst.table].1, worst.at.0 * 1e12, worst.at.1 * 1e12)
}

/// The cells that hold a followed slew pair, round by round: a line for each round in which
/// they changed, with each cell's largest centre error over the four tables and its table.
pub fn followed_lines(log: &[Round], clock: f64, data: f64) -> Vec<String> {
    let mut lines = Vec::new();
    let mut last: Vec<((f64, f64), (f64, f64))> = Vec::new();
    for (k, round) in log.iter().enumerate() {
        let holding: Vec<&refine::Centre> = round.centres.iter().filter(|c| c.holds(clock, data)).collect();
        let bounds: Vec<((f64, f64), (f64, f64))> = holding.iter().map(|c| (c.x, c.y)).collect();
        if bounds.is_empty() || bounds == last {
            continue;
        }
        let cells: Vec<String> = holding
            .iter()
            .map(|c| {
                let (t, e) = c.errors.iter().enumerate().fold((0, 0.0f64), |(bt, be), (t, &e)| if e.abs() > be.abs() { (t, e) } else { (bt, be) });
                format!(
                    "[{:.1}, {:.1}] by [{:.1}, {:.1}] ps, {:+.2} ps in {} {}",
                    c.x.0 * 1e12,
                    c.x.1 * 1e12,
                    c.y.0 * 1e12,
                    c.y.1 * 1e12,
                    e * 1e12,
                    TABLES[t].0,
                    TABLES[t].1
                )
            })
            .collect();
        lines.push(format!("round {} ({} by {} values): {}", k + 2, round.clocks, round.datas, cells.join("; ")));
        last = bounds;
    }
    lines
}

impl Refined {
    /// The worst centre of the last round: table, error and where.
    pub fn worst(&self) -> Option<&refine::Worst> {
        self.log.last().and_then(|round| round.worst.as_ref())
    }
}

/// The refined grid of one cell and what it cost.
#[derive(Debug, Clone)]
pub struct Refined {
    pub clocks: Vec<f64>,
    pub datas: Vec<f64>,
    pub set: PairSet,
    pub rounds: usize,
    /// from the second round on, the grid each round measured and its cells' centre errors
    pub log: Vec<Round>,
    /// test pairs: each table's prediction against the search there
    pub tests: Vec<(usize, TestPoint)>,
    /// why the tables are left out, where they are
    pub failure: Option<String>,
}

/// Refine the grid of one cell, then test its tables at the seeded and the fixed pairs.
#[allow(clippy::too_many_arguments)]
pub fn refine(
    bench: Bench,
    setting: &Setting,
    subckt: &Subckt,
    runner: &Runner,
    clocks: &[f64],
    datas: &[f64],
    seed: u64,
    test_count: usize,
    fixed: &[[f64; 2]],
    cap: usize,
    limits: &SearchLimits,
) -> Result<Refined> {
    let mut refined = Refined { clocks: clocks.to_vec(), datas: datas.to_vec(), set: PairSet::default(), rounds: 0, log: vec![], tests: vec![], failure: None };
    let failed = |results: &[((f64, f64), std::result::Result<Measured, String>)]| -> Option<String> {
        let reasons: Vec<String> = results
            .iter()
            .filter_map(|((c, d), r)| r.as_ref().err().map(|e| format!("at clock slew {:.1} ps, data slew {:.1} ps: {e}", c * 1e12, d * 1e12)))
            .collect();
        (!reasons.is_empty()).then(|| format!("searches failed {}", reasons.join("; ")))
    };

    // the kit's grid from wide brackets, then rounds of refinement points
    loop {
        refined.rounds += 1;
        let wanted: Vec<(f64, f64)> = if refined.rounds == 1 {
            clocks.iter().flat_map(|&c| datas.iter().map(move |&d| (c, d))).collect()
        } else {
            refine::refinement_points(&refined.clocks, &refined.datas).into_iter().filter(|(c, d)| refined.set.get(*c, *d).is_none()).collect()
        };
        let results = search(bench, setting, subckt, runner, &refined.clocks, &refined.datas, &refined.set, &wanted, limits)?;
        if let Some(reason) = failed(&results) {
            refined.failure = Some(reason);
            return Ok(refined);
        }
        for ((c, d), result) in results {
            refined.set.insert(c, d, result.map_err(|e| anyhow!(e))?);
        }
        if refined.rounds == 1 {
            continue;
        }
        let splits = refine::plan_splits(&refined.clocks, &refined.datas, 4, |c, d| refined.set.get(c, d).map(|m| m.values().to_vec()), |_, p, m| factor(p, m))?;
        refined.log.push(Round { clocks: refined.clocks.len(), datas: refined.datas.len(), worst: splits.worst.clone(), centres: splits.centres.clone() });
        if splits.is_empty() {
            break;
        }
        match refine::next_axes(&refined.clocks, &refined.datas, &splits, cap) {
            Some((c, d)) => {
                refined.clocks = c;
                refined.datas = d;
            }
            None => {
                let worst = splits.worst.clone().ok_or_else(|| anyhow!("a split without a worst centre"))?;
                refined.failure = Some(format!(
                    "a centre still misses with {} clock slews and {} data slews, the cap; the worst, {}, is {:.2} ps off a searched {:.2} ps",
                    refined.clocks.len(),
                    refined.datas.len(),
                    where_worst(&worst),
                    worst.error * 1e12,
                    worst.measured * 1e12
                ));
                return Ok(refined);
            }
        }
    }

    // test pairs drawn after the grid is final, and the job's fixed ones
    let pairs = test_pairs_of(&refined.clocks, &refined.datas, seed, test_count, fixed)?;
    let tables = tables(&refined)?;
    let results = search(bench, setting, subckt, runner, &refined.clocks, &refined.datas, &refined.set, &pairs, limits)?;
    if let Some(reason) = failed(&results) {
        refined.failure = Some(format!("at a test pair: {reason}"));
        return Ok(refined);
    }
    for ((c, d), result) in results {
        let measured = result.map_err(|e| anyhow!(e))?.values();
        for (k, table) in tables.iter().enumerate() {
            let predicted = crate::table::lookup(table, c, d)?;
            refined.tests.push((k, TestPoint { table: table.name.clone(), x: c, y: d, predicted, measured: measured[k] }));
        }
    }
    let misses: Vec<String> = refined
        .tests
        .iter()
        .filter(|(_, t)| (t.predicted - t.measured).abs() > BOUND)
        .map(|(k, t)| format!("{} {} at ({:.1} ps, {:.1} ps): table {:.2} ps, search {:.2} ps", TABLES[*k].0, TABLES[*k].1, t.x * 1e12, t.y * 1e12, t.predicted * 1e12, t.measured * 1e12))
        .collect();
    if !misses.is_empty() {
        refined.failure = Some(format!("test pairs miss the 5 ps bound: {}", misses.join("; ")));
    }
    Ok(refined)
}

/// The seeded test pairs inside a final grid and the fixed ones after them.
pub fn test_pairs_of(clocks: &[f64], datas: &[f64], seed: u64, count: usize, fixed: &[[f64; 2]]) -> Result<Vec<(f64, f64)>> {
    let mut pairs = refine::test_points(clocks, datas, seed, count);
    for &[c, d] in fixed {
        if interval(clocks, c).is_none() || interval(datas, d).is_none() {
            bail!("the fixed test pair ({c:e}, {d:e}) lies outside the constraint grid");
        }
        pairs.push((c, d));
    }
    Ok(pairs)
}

/// A job's test pairs on a final grid, as the characteriser searched them.
pub fn test_pairs(clocks: &[f64], datas: &[f64], job: &crate::job::Job) -> Result<Vec<(f64, f64)>> {
    test_pairs_of(clocks, datas, seed_of(job), job.constraints.test_pairs, &job.constraints.verify_pairs)
}

/// The seed of a job's constraint test pairs.
pub fn seed_of(job: &crate::job::Job) -> u64 {
    job.seed.wrapping_add(3000)
}

/// The four tables on the final grid, in the order of TABLES.
pub fn tables(refined: &Refined) -> Result<Vec<Table>> {
    (0..4)
        .map(|k| {
            let values = refined
                .clocks
                .iter()
                .map(|&c| {
                    refined
                        .datas
                        .iter()
                        .map(|&d| refined.set.get(c, d).map(|m| m.values()[k]).ok_or_else(|| anyhow!("no search at ({c:e}, {d:e})")))
                        .collect::<Result<Vec<f64>>>()
                })
                .collect::<Result<Vec<_>>>()?;
            Ok(Table { name: TABLES[k].1.into(), index_1: refined.clocks.clone(), index_2: refined.datas.clone(), values })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(edge: &str, clock: f64, data: f64, setup: f64, hold: f64) -> ConstraintPoint {
        ConstraintPoint {
            edge: edge.into(),
            clock_slew: clock,
            data_slew: data,
            tcq0: 2e-10,
            tm: setup - 10e-12,
            setup,
            pushout: 5e-12,
            hold,
            fit_setup: setup,
            fit_tau: 10e-12,
            fit_a: None,
            transients: 0,
            rule: "flop".into(),
        }
    }

    fn set_of(clocks: &[f64], datas: &[f64], f: impl Fn(f64, f64) -> f64) -> PairSet {
        let mut set = PairSet::default();
        for &c in clocks {
            for &d in datas {
                set.insert(c, d, Measured { rise: point("rise", c, d, f(c, d), -f(c, d)), fall: point("fall", c, d, 2.0 * f(c, d), 3.0 * f(c, d)) });
            }
        }
        set
    }

    #[test]
    fn values_follow_liberty_and_the_edge_after_the_clock() {
        let m = Measured { rise: point("rise", 1.0, 1.0, 1.0, 2.0), fall: point("fall", 1.0, 1.0, 3.0, 4.0) };
        // setup rise, setup fall, hold rise (the fall search's), hold fall (the rise search's)
        assert_eq!(m.values(), [1.0, 3.0, 4.0, 2.0]);
    }

    #[test]
    fn predictions_are_bilinear_in_the_corners_off_the_grid_and_in_the_last_interval() {
        let clocks = [10e-12, 500e-12, 1500e-12];
        let datas = [10e-12, 500e-12, 1500e-12];
        // corners all differ: f = 40 ps + 0.1 c + 0.2 d + 0.3 c d / 1 ns
        let f = |c: f64, d: f64| 40e-12 + 0.1 * c + 0.2 * d + 0.3 * c * d / 1e-9;
        let set = set_of(&clocks, &datas, f);
        for (c, d) in [(300e-12, 200e-12), (1200e-12, 900e-12), (1499e-12, 11e-12)] {
            let [rise, fall] = predict(Bench::Flop, &clocks, &datas, &set, c, d);
            let (rise, fall) = (rise.unwrap(), fall.unwrap());
            // bilinear data is predicted exactly: tm = setup - 10 ps
            let centre = (rise.setup[0] + rise.setup[1]) / 2.0;
            assert!((centre - (f(c, d) - 10e-12)).abs() < 1e-18, "({c:e}, {d:e}): {centre:e}");
            assert!(((fall.hold[0] + fall.hold[1]) / 2.0 - 3.0 * f(c, d)).abs() < 1e-18);
            assert!(rise.setup[1] - rise.setup[0] >= 2.0 * LEAST_MARGIN);
        }
        // a latch centres its setup bracket on the setup itself
        let [rise, _] = predict(Bench::Latch, &clocks, &datas, &set, 300e-12, 200e-12);
        assert!(((rise.unwrap().setup[0] + rise.unwrap().setup[1]) / 2.0 - f(300e-12, 200e-12)).abs() < 1e-18);
    }

    #[test]
    fn contour_brackets_follow_the_measured_row_of_their_clock_slew() {
        let clocks = [10e-12, 500e-12];
        let datas = [10e-12, 26.6e-12, 70.7e-12, 500e-12];
        let f = |c: f64, d: f64| 40e-12 + 0.1 * c + 0.2 * d;
        let set = set_of(&clocks, &datas, f);
        // on a measured pair, off it between two data slews, and in the last interval
        for d in [26.6e-12, 30e-12, 499e-12] {
            let [rise, fall] = predict_at_clock(Bench::Flop, &set, 10e-12, d);
            let (rise, fall) = (rise.unwrap(), fall.unwrap());
            assert!(((rise.setup[0] + rise.setup[1]) / 2.0 - (f(10e-12, d) - 10e-12)).abs() < 1e-18, "{d:e}");
            assert!(((fall.hold[0] + fall.hold[1]) / 2.0 - 3.0 * f(10e-12, d)).abs() < 1e-18, "{d:e}");
            assert!((rise.least.unwrap() - 10e-12).abs() < 1e-18);
            assert!(rise.setup[1] - rise.setup[0] >= 2.0 * LEAST_MARGIN - 1e-18);
        }
        // beyond the row's ends, or at a clock slew with no pairs, there is none
        assert_eq!(predict_at_clock(Bench::Flop, &set, 10e-12, 600e-12), [None, None]);
        assert_eq!(predict_at_clock(Bench::Flop, &set, 10e-12, 5e-12), [None, None]);
        assert_eq!(predict_at_clock(Bench::Flop, &set, 20e-12, 30e-12), [None, None]);
        // the spread of two unequal neighbours widens the bracket, whichever is larger
        let mut steep = PairSet::default();
        for (d, value) in [(10e-12, 40e-12), (70.7e-12, 240e-12)] {
            steep.insert(10e-12, d, Measured { rise: point("rise", 10e-12, d, value, 0.0), fall: point("fall", 10e-12, d, value, 0.0) });
        }
        let [rise, _] = predict_at_clock(Bench::Flop, &steep, 10e-12, 30e-12);
        let width = rise.unwrap().setup[1] - rise.unwrap().setup[0];
        assert!((width - 2.0 * SPREAD_SHARE * 200e-12).abs() < 1e-18, "{width:e}");
    }

    #[test]
    fn a_shared_reference_comes_from_the_nearest_data_slew_at_the_same_clock() {
        let mut set = PairSet::default();
        for (data, tcq0) in [(10e-12, 159.37e-12), (70.7e-12, 159.40e-12), (500e-12, 159.41e-12)] {
            let mut rise = point("rise", 10e-12, data, 90e-12, -20e-12);
            let mut fall = point("fall", 10e-12, data, 90e-12, -20e-12);
            rise.tcq0 = tcq0;
            fall.tcq0 = tcq0 + 20e-12;
            set.insert(10e-12, data, Measured { rise, fall });
        }
        assert_eq!(set.reference(Edge::Rise, 10e-12, 30e-12), Some(159.37e-12));
        assert_eq!(set.reference(Edge::Rise, 10e-12, 60e-12), Some(159.40e-12));
        assert_eq!(set.reference(Edge::Fall, 10e-12, 600e-12), Some(179.41e-12));
        // halfway between two data slews the lower one is taken, in either order of insertion
        for order in [[0.25, 0.75], [0.75, 0.25]] {
            let mut even = PairSet::default();
            for data in order {
                let mut rise = point("rise", 1.0, data, 90e-12, -20e-12);
                rise.tcq0 = data;
                even.insert(1.0, data, Measured { rise: rise.clone(), fall: rise });
            }
            assert_eq!(even.reference(Edge::Rise, 1.0, 0.5), Some(0.25));
        }
        assert_eq!(set.reference(Edge::Rise, 20e-12, 30e-12), None);
        // and the predictions carry it
        let [rise, _] = predict_at_clock(Bench::Flop, &set, 10e-12, 30e-12);
        assert_eq!(rise.unwrap().reference, Some(159.37e-12));
        let [rise, _] = predict_at_clock(Bench::Latch, &set, 10e-12, 30e-12);
        assert_eq!(rise.unwrap().reference, None);
    }

    #[test]
    fn no_prediction_outside_the_grid_or_without_corners() {
        let clocks = [10e-12, 500e-12];
        let datas = [10e-12, 500e-12];
        let set = set_of(&clocks, &datas, |c, d| c + d);
        assert_eq!(predict(Bench::Flop, &clocks, &datas, &set, 600e-12, 20e-12), [None, None]);
        assert_eq!(predict(Bench::Flop, &clocks, &datas, &set, 20e-12, 5e-12), [None, None]);
        let partial = set_of(&clocks[..1], &datas, |c, d| c + d);
        assert_eq!(predict(Bench::Flop, &clocks, &datas, &partial, 20e-12, 20e-12), [None, None]);
    }

    #[test]
    fn a_wide_spread_widens_the_bracket() {
        let clocks = [10e-12, 500e-12];
        let datas = [10e-12, 500e-12];
        let set = set_of(&clocks, &datas, |c, _| 0.2 * c);
        let [rise, _] = predict(Bench::Flop, &clocks, &datas, &set, 100e-12, 100e-12);
        let rise = rise.unwrap();
        // corners 2 ps to 100 ps: a twentieth of the 98 ps spread, above the least margin
        assert!(((rise.setup[1] - rise.setup[0]) / 2.0 - 4.9e-12).abs() < 1e-18);
        // corners 2 ps to 60 ps: 2.9 ps, so the least margin holds
        let set = set_of(&clocks, &datas, |c, _| 0.2 * c - 0.08 * (c - 10e-12));
        let [rise, _] = predict(Bench::Flop, &clocks, &datas, &set, 100e-12, 100e-12);
        let rise = rise.unwrap();
        assert!(((rise.setup[1] - rise.setup[0]) / 2.0 - LEAST_MARGIN).abs() < 1e-18);
    }

    #[test]
    fn the_last_interval_holds_its_top_end() {
        let axis = [1.0, 2.0, 4.0];
        assert_eq!(interval(&axis, 4.0), Some(1));
        assert_eq!(interval(&axis, 1.0), Some(0));
        assert_eq!(interval(&axis, 2.0), Some(0));
        assert_eq!(interval(&axis, 4.1), None);
    }

    #[test]
    fn tables_come_from_the_final_grid_and_a_gap_fails() {
        let clocks = vec![10e-12, 500e-12];
        let datas = vec![10e-12, 500e-12, 1500e-12];
        let set = set_of(&clocks, &datas, |c, d| c + 2.0 * d);
        let mut refined = Refined { clocks: clocks.clone(), datas: datas.clone(), set, rounds: 1, log: vec![], tests: vec![], failure: None };
        let tables = tables(&refined).unwrap();
        assert_eq!(tables[0].name, "rise_constraint");
        assert_eq!(tables[3].name, "fall_constraint");
        assert_eq!(tables[1].values[1][2], 2.0 * (500e-12 + 3000e-12));
        refined.datas.push(2000e-12);
        assert!(super::tables(&refined).is_err());
    }

    fn cell(x: (f64, f64), y: (f64, f64), errors: [f64; 4]) -> refine::Centre {
        refine::Centre { x, y, errors: errors.to_vec() }
    }

    #[test]
    fn a_followed_pair_gives_its_cells_when_they_change() {
        let big = cell((500e-12, 866e-12), (500e-12, 1140e-12), [1e-12, -2e-12, 0.5e-12, -5.25e-12]);
        let other = cell((10e-12, 500e-12), (10e-12, 500e-12), [9e-12, 9e-12, 9e-12, 9e-12]);
        // after the halving the pair lies on the corner the four cells share
        let quarters: Vec<refine::Centre> = [(500e-12, 658e-12), (658e-12, 866e-12)]
            .iter()
            .flat_map(|&x| [(500e-12, 755e-12), (755e-12, 1140e-12)].map(|y| cell(x, y, [0.1e-12, 1.3e-12, -0.2e-12, 0.0])))
            .collect();
        let round = |centres: Vec<refine::Centre>| Round { clocks: 9, datas: 9, worst: None, centres };
        let log = vec![round(vec![other.clone(), big.clone()]), round(vec![big.clone(), other.clone()]), round(quarters)];
        let lines = followed_lines(&log, 658e-12, 755e-12);
        assert_eq!(lines.len(), 2, "{lines:?}");
        assert!(lines[0].starts_with("round 2 (9 by 9 values): [500.0, 866.0] by [500.0, 1140.0] ps, -5.25 ps in hold fall_constraint"), "{}", lines[0]);
        assert_eq!(lines[1].matches("+1.30 ps in setup fall_constraint").count(), 4, "{}", lines[1]);
        // a pair no cell holds gives nothing
        assert!(followed_lines(&log, 1600e-12, 755e-12).is_empty());
        // the larger error is taken in either order
        let flipped = cell((500e-12, 866e-12), (500e-12, 1140e-12), [-5.25e-12, 0.0, 0.0, 1e-12]);
        let lines = followed_lines(&[round(vec![flipped])], 658e-12, 755e-12);
        assert!(lines[0].contains("-5.25 ps in setup rise_constraint"), "{}", lines[0]);
    }
}
