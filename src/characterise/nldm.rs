//! NLDM tables of one delay arc. A round measures every grid point, the centre of every
//! grid cell and the midpoints of its edges, in one deck. Where bilinear interpolation
//! misses a centre by more than half the arc bound, the axis whose edge midpoint shows the
//! miss calls for a split. Each round halves, in each axis, the one interval whose worst
//! centre misses by the largest factor, and measures again, up to 16 values an axis. The test
//! points are drawn after the grid is final, one at a seeded position inside each grid cell.

use super::ramp::{full_swing, Edge};
use super::Setting;
use crate::cell::{ArcDesc, CellDesc};
use crate::model::{ArcModel, Table, TestPoint};
use crate::netlist::{supply_node, Subckt};
use crate::spice::{self, num, Deck, Outcome, Runner};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

/// Half the arc bound: 2.5 % or 1 ps, whichever is larger.
pub const MISS_PCT: f64 = 2.5;
pub const MISS_ABS: f64 = 1e-12;
pub const MAX_VALUES: usize = 16;

/// The four tables of a delay arc, in the order the deck reports them.
pub const TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize)]
pub struct Measured {
    /// cell_rise, rise_transition, cell_fall, fall_transition
    pub values: [f64; 4],
}

#[derive(Debug, Clone, serde::Serialize)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    (0..count).map(|i| first * (last / first).powf(i as f64 / (count - 1) as f64)).collect()
}

/// Map from a point to what was measured there. Keys are bit patterns so that the same
/// floating-point position is the same point.
#[derive(Debug, Default, Clone)]
pub struct PointSet {
    pub measured: BTreeMap<(u64, u64), Measured>,
}

impl PointSet {
    /// (slew, load, cell_rise, rise_transition, cell_fall, fall_transition) rows
    pub fn rows(&self) -> Vec<[f64; 6]> {
        self.measured
            .iter()
            .map(|((x, y), m)| [f64::from_bits(*x), f64::from_bits(*y), m.values[0], m.values[1], m.values[2], m.values[3]])
            .collect()
    }

    pub fn get(&self, slew: f64, load: f64) -> Option<&Measured> {
        self.measured.get(&(slew.to_bits(), load.to_bits()))
    }
}

pub fn midpoint(a: f64, b: f64) -> f64 {
    (a + b) / 2.0
}

/// Grid points, cell centres and edge midpoints of a grid.
pub fn refinement_points(grid: &Grid) -> Vec<(f64, f64)> {
    let mut points = BTreeSet::new();
    let (xs, ys) = (&grid.slews, &grid.loads);
    for &x in xs {
        for &y in ys {
            points.insert((x.to_bits(), y.to_bits()));
        }
    }
    for i in 0..xs.len() - 1 {
        let xm = midpoint(xs[i], xs[i + 1]);
        for j in 0..ys.len() - 1 {
            let ym = midpoint(ys[j], ys[j + 1]);
            points.insert((xm.to_bits(), ym.to_bits()));
        }
        for &y in ys {
            points.insert((xm.to_bits(), y.to_bits()));
        }
    }
    for j in 0..ys.len() - 1 {
        let ym = midpoint(ys[j], ys[j + 1]);
        for &x in xs {
            points.insert((x.to_bits(), ym.to_bits()));
        }
    }
    points.into_iter().map(|(x, y)| (f64::from_bits(x), f64::from_bits(y))).collect()
}

fn misses(predicted: f64, measured: f64) -> bool {
    (predicted - measured).abs() > (MISS_PCT / 100.0 * measured.abs()).max(MISS_ABS)
}

/// How far a prediction is off, as a share of what the bound allows at that point.
fn badness(predicted: f64, measured: f64) -> f64 {
    (predicted - measured).abs() / (MISS_PCT / 100.0 * measured.abs()).max(MISS_ABS)
}

/// The splits a round calls for: intervals of each axis to halve, and the worst centre
/// error seen (relative, with its table), for the report.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Splits {
    pub slew_intervals: BTreeSet<usize>,
    pub load_intervals: BTreeSet<usize>,
    /// the worst centre error over half the bound, among the cells calling for each split
    pub slew_need: BTreeMap<usize, f64>,
    pub load_need: BTreeMap<usize, f64>,
    /// the worst centre: table, error over half the bound, error and measured value
    pub worst_centre: Option<(String, f64, f64, f64)>,
}

/// For each grid cell whose centre misses, split the axis whose edge midpoints miss; where
/// neither edge misses on its own, split the axis with the larger edge error.
pub fn plan_splits(grid: &Grid, points: &PointSet) -> Result<Splits> {
    let (xs, ys) = (&grid.slews, &grid.loads);
    let at = |x: f64, y: f64| points.get(x, y).ok_or_else(|| anyhow!("point ({x:e}, {y:e}) was not measured"));
    let mut splits = Splits::default();
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let (x0, x1, y0, y1) = (xs[i], xs[i + 1], ys[j], ys[j + 1]);
            let (xm, ym) = (midpoint(x0, x1), midpoint(y0, y1));
            let corners = [at(x0, y0)?, at(x1, y0)?, at(x0, y1)?, at(x1, y1)?];
            let centre = at(xm, ym)?;
            let mut cell_misses = false;
            let mut centre_over = 0.0f64;
            let mut slew_edge = 0.0f64;
            let mut load_edge = 0.0f64;
            for (t, name) in TABLES.iter().enumerate() {
                let c = |k: usize| corners[k].values[t];
                let predicted = (c(0) + c(1) + c(2) + c(3)) / 4.0;
                let measured = centre.values[t];
                let over = badness(predicted, measured);
                if splits.worst_centre.as_ref().map_or(true, |worst| over > worst.1) {
                    splits.worst_centre = Some((name.to_string(), over, predicted - measured, measured));
                }
                centre_over = centre_over.max(over);
                if misses(predicted, measured) {
                    cell_misses = true;
                }
                // slew edges at y0 and y1, load edges at x0 and x1
                slew_edge = slew_edge
                    .max(badness((c(0) + c(1)) / 2.0, at(xm, y0)?.values[t]))
                    .max(badness((c(2) + c(3)) / 2.0, at(xm, y1)?.values[t]));
                load_edge = load_edge
                    .max(badness((c(0) + c(2)) / 2.0, at(x0, ym)?.values[t]))
                    .max(badness((c(1) + c(3)) / 2.0, at(x1, ym)?.values[t]));
            }
            if !cell_misses {
                continue;
            }
            let slew_misses = slew_edge > 1.0;
            let load_misses = load_edge > 1.0;
            if slew_misses || (!load_misses && slew_edge >= load_edge) {
                splits.slew_intervals.insert(i);
                let need = splits.slew_need.entry(i).or_insert(0.0);
                *need = need.max(centre_over);
            }
            if load_misses || (!slew_misses && load_edge > slew_edge) {
                splits.load_intervals.insert(j);
                let need = splits.load_need.entry(j).or_insert(0.0);
                *need = need.max(centre_over);
            }
        }
    }
    Ok(splits)
}

/// Halve the named intervals of an axis.
pub fn split_axis(values: &[f64], intervals: &BTreeSet<usize>) -> Vec<f64> {
    let mut out = Vec::with_capacity(values.len() + intervals.len());
    for (i, &v) in values.iter().enumerate() {
        out.push(v);
        if intervals.contains(&i) && i + 1 < values.len() {
            out.push(midpoint(v, values[i + 1]));
        }
    }
    out
}

/// Each round splits the one interval of an axis whose centre misses by the largest factor
/// and measures again, so the values of an axis go to the worst centre first.
pub const SPLITS_PER_ROUND: usize = 1;

fn within_cap(length: usize, wanted: &BTreeSet<usize>, need: &BTreeMap<usize, f64>) -> BTreeSet<usize> {
    let room = MAX_VALUES.saturating_sub(length).min(SPLITS_PER_ROUND);
    if wanted.len() <= room {
        return wanted.clone();
    }
    let mut ranked: Vec<usize> = wanted.iter().copied().collect();
    ranked.sort_by(|a, b| need.get(b).unwrap_or(&0.0).total_cmp(need.get(a).unwrap_or(&0.0)).then(a.cmp(b)));
    ranked.into_iter().take(room).collect()
}

/// The grid after a round's splits, or why the arc is left out: a centre still misses and
/// the axis it needs is at the cap.
pub fn next_grid(grid: &Grid, splits: &Splits) -> std::result::Result<Grid, String> {
    let slew_splits = within_cap(grid.slews.len(), &splits.slew_intervals, &splits.slew_need);
    let load_splits = within_cap(grid.loads.len(), &splits.load_intervals, &splits.load_need);
    let slews = split_axis(&grid.slews, &slew_splits);
    let loads = split_axis(&grid.loads, &load_splits);
    if slews.len() == grid.slews.len() && loads.len() == grid.loads.len() {
        let (table, over, error, value) = splits.worst_centre.clone().unwrap_or_default();
        return Err(format!(
            "a centre still misses with {} slews and {} loads, and the axis it needs is at the cap of {MAX_VALUES} values; the worst centre, in {table}, \
             is {:.2} ps off a measured {:.2} ps, {over:.2} times half the bound",
            slews.len(),
            loads.len(),
            error * 1e12,
            value * 1e12
        ));
    }
    Ok(Grid { slews, loads })
}

/// A small fixed-seed generator (splitmix64), so the test points follow from the job alone.
pub struct Seeded(u64);

impl Seeded {
    pub fn new(seed: u64) -> Seeded {
        Seeded(seed)
    }

    pub fn next_u64(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e3779b97f4a7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58476d1ce4e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d049bb133111eb);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1).
    pub fn unit(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// One test point inside every final grid cell, at a seeded share of each interval kept
/// between 10 % and 90 % and away from the middle, where the refinement points lie.
pub fn test_points(grid: &Grid, seed: u64) -> Vec<(f64, f64)> {
    let mut random = Seeded::new(seed);
    let mut share = move || loop {
        let u = 0.1 + 0.8 * random.unit();
        if (u - 0.5).abs() > 0.05 {
            return u;
        }
    };
    let mut points = Vec::new();
    for i in 0..grid.slews.len() - 1 {
        for j in 0..grid.loads.len() - 1 {
            let (x0, x1, y0, y1) = (grid.slews[i], grid.slews[i + 1], grid.loads[j], grid.loads[j + 1]);
            let (u, v) = (share(), share());
            points.push((x0 + u * (x1 - x0), y0 + v * (y1 - y0)));
        }
    }
    points
}

/// What drives the related pin of a table deck.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stimulus {
    /// one edge at ta and the opposite one at tb, the other inputs held
    Ramp,
    /// a flip-flop clock: an initialising pulse, then rising edges at ta and tb
    Clock,
    /// a latch enable, driven as a flip-flop clock
    Gate,
}

/// How one arc is stimulated and which deck edge feeds which table.
#[derive(Debug, Clone)]
pub struct Bench {
    pub stimulus: Stimulus,
    /// the output edge of the deck's first measured event
    pub first: Edge,
    /// input edges: the related pin rises at ta, and at tb it falls (ramp) or rises again
    /// (clock and gate)
    pub input_at_a: Edge,
    pub input_at_b: Edge,
    pub side_nodes: BTreeMap<String, bool>,
    /// the pin a clock or gate deck drives from its D source
    pub data_pin: Option<String>,
    /// the contamination table taken from the faster output edge, where the arc has one
    pub contamination: Option<&'static str>,
}

pub fn bench_for(cell: &CellDesc, arc: &ArcDesc, side: &BTreeMap<String, bool>) -> Result<Bench> {
    let what = format!("{}: {} arc {} to {}", cell.name, arc.timing_type, arc.related_pin, arc.pin);
    let ramp = |first| Bench {
        stimulus: Stimulus::Ramp,
        first,
        input_at_a: Edge::Rise,
        input_at_b: Edge::Fall,
        side_nodes: side.clone(),
        data_pin: None,
        contamination: None,
    };
    let edge = |stimulus, data_pin: &str, contamination| Bench {
        stimulus,
        first: Edge::Rise,
        input_at_a: Edge::Rise,
        input_at_b: Edge::Rise,
        side_nodes: side.clone(),
        data_pin: Some(data_pin.to_string()),
        contamination: Some(contamination),
    };
    match (cell.kind.as_str(), arc.timing_type.as_str(), arc.timing_sense.as_deref()) {
        ("combinational", "combinational", Some("negative_unate")) => Ok(ramp(Edge::Fall)),
        ("combinational", "combinational", Some("positive_unate")) => Ok(ramp(Edge::Rise)),
        ("flip_flop", "rising_edge", _) => {
            let ff = cell.ff.as_ref().ok_or_else(|| anyhow!("{what}: the cell has no ff group"))?;
            if !side.is_empty() {
                bail!("{what}: the clock-to-Q deck ties no side inputs");
            }
            Ok(edge(Stimulus::Clock, &ff.next_state, "tccq"))
        }
        ("latch", "combinational", Some(sense @ ("positive_unate" | "negative_unate"))) => {
            let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{what}: the cell has no latch group"))?;
            if side.get(&latch.enable) != Some(&true) {
                bail!("{what}: the latch must be open, and the side state does not hold {} high", latch.enable);
            }
            let first = if sense == "positive_unate" { Edge::Rise } else { Edge::Fall };
            Ok(Bench { contamination: Some("tcdq"), ..ramp(first) })
        }
        ("latch", "rising_edge", Some("non_unate")) => {
            let latch = cell.latch.as_ref().ok_or_else(|| anyhow!("{what}: the cell has no latch group"))?;
            if latch.enable != arc.related_pin {
                bail!("{what}: the gate deck drives the enable, which is {}", latch.enable);
            }
            if cell.pin(&latch.data_in).is_none_or(|p| p.direction != "input") {
                bail!("{what}: data_in {} is not an input pin", latch.data_in);
            }
            Ok(edge(Stimulus::Gate, &latch.data_in, "tccq"))
        }
        (kind, timing, sense) => bail!("{}: no table bench for a {kind} cell's {timing} arc with sense {sense:?}", cell.name),
    }
}

fn threshold(pct_rise: f64, pct_fall: f64, edge: Edge) -> f64 {
    match edge {
        Edge::Rise => pct_rise,
        Edge::Fall => pct_fall,
    }
}

/// One deck measuring every listed point of an arc.
pub fn deck(setting: &Setting, subckt: &Subckt, cell: &CellDesc, arc: &ArcDesc, bench: &Bench, points: &[(f64, f64)], label: &str) -> Result<Deck> {
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let related = arc.related_pin.clone();
    let output = arc.pin.clone();
    let instance = subckt.instance("x1", |port| {
        if let Some(node) = supply_node(port) {
            return Some(node);
        }
        if port == related {
            return Some("in".into());
        }
        if port == output {
            return Some("out".into());
        }
        if bench.data_pin.as_deref() == Some(port) {
            return Some("d".into());
        }
        bench.side_nodes.get(port).map(|_| format!("side_{}", port.to_lowercase()))
    })?;
    let mut sides = String::new();
    for (pin, level) in &bench.side_nodes {
        sides.push_str(&format!("v_side_{0} side_{0} 0 {1}\n", pin.to_lowercase(), num(if *level { vdd } else { 0.0 })));
    }

    let mut body = String::new();
    for (id, &(slew, load)) in points.iter().enumerate() {
        let ramp = full_swing(c, slew, bench.input_at_a)?.max(full_swing(c, slew, bench.input_at_b)?);
        let settle = 0.5e-9 + ramp + 25e3 * load;
        let (ta, tb, t_stop, extra) = if bench.stimulus != Stimulus::Ramp {
            let tw = ramp + settle;
            let t0 = 0.1e-9 + ramp / 2.0;
            let ta = t0 + 2.0 * tw;
            let tb = ta + 2.0 * tw;
            (ta, tb, tb + ramp / 2.0 + settle, format!("alterparam t0 = {}\nalterparam tw = {}", num(t0), num(tw)))
        } else {
            let ta = 0.1e-9 + ramp / 2.0;
            let tb = ta + ramp + settle;
            (ta, tb, tb + ramp / 2.0 + settle, String::new())
        };
        let t_step = ((ramp.min(10e3 * load + 10e-12)) / 40.0).clamp(0.5e-12, 20e-12);
        let second = if bench.first == Edge::Rise { Edge::Fall } else { Edge::Rise };
        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("id".into(), id.to_string());
        params.insert("extra".into(), extra);
        for (key, value) in [("ramp", ramp), ("load", load), ("ta", ta), ("tb", tb), ("t_step", t_step), ("t_stop", t_stop)] {
            params.insert(key.into(), num(value));
        }
        for (tag, out_edge, in_edge, t) in [("a", bench.first, bench.input_at_a, ta), ("b", second, bench.input_at_b, tb)] {
            let mid = threshold(c.output_threshold_pct_rise, c.output_threshold_pct_fall, out_edge) / 100.0 * vdd;
            let lo = threshold(c.slew_lower_threshold_pct_rise, c.slew_lower_threshold_pct_fall, out_edge) / 100.0 * vdd;
            let hi = threshold(c.slew_upper_threshold_pct_rise, c.slew_upper_threshold_pct_fall, out_edge) / 100.0 * vdd;
            let in_pct = threshold(c.input_threshold_pct_rise, c.input_threshold_pct_fall, in_edge) / 100.0;
            let in_ramp = full_swing(c, slew, in_edge)?;
            // the input's crossing of its own threshold on a ramp centred at t
            let in_cross = match in_edge {
                Edge::Rise => t - in_ramp / 2.0 + in_pct * in_ramp,
                Edge::Fall => t - in_ramp / 2.0 + (1.0 - in_pct) * in_ramp,
            };
            params.insert(format!("mid_{tag}"), num(mid));
            params.insert(format!("lo_{tag}"), num(lo));
            params.insert(format!("hi_{tag}"), num(hi));
            params.insert(format!("dir_{tag}"), out_edge.name().into());
            params.insert(format!("from_{tag}"), num(t - ramp / 2.0));
            params.insert(format!("in_{tag}"), num(in_cross));
        }
        body.push_str(&spice::render(spice::template("table_point")?, &params)?);
    }

    let mut params: BTreeMap<String, String> = BTreeMap::new();
    params.insert("title".into(), format!("{} {} to {} tables, {label}", cell.name, arc.related_pin, arc.pin));
    params.insert("models".into(), setting.models.display().to_string());
    params.insert("section".into(), setting.section.clone());
    params.insert("subckt".into(), subckt.text.clone());
    params.insert("temp".into(), num(c.nom_temperature));
    params.insert("vdd".into(), num(vdd));
    params.insert("instance".into(), instance);
    params.insert("points".into(), body);
    let template = match bench.stimulus {
        Stimulus::Ramp => {
            let (v0, v1) = if bench.input_at_a == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
            params.insert("v0".into(), num(v0));
            params.insert("v1".into(), num(v1));
            params.insert("sides".into(), sides);
            "comb_table"
        }
        Stimulus::Clock => {
            if !bench.side_nodes.is_empty() {
                bail!("{}: flop_table has no side sources", cell.name);
            }
            "flop_table"
        }
        Stimulus::Gate => {
            params.insert("sides".into(), sides);
            "latch_table"
        }
    };
    let text = spice::render(spice::template(template)?, &params)?;
    Ok(Deck { name: format!("{} {}->{} {label}", cell.name, arc.related_pin, arc.pin), text })
}

/// Read a table deck's points in the order they were listed.
pub fn read_points(records: &[spice::Record], bench: &Bench, count: usize) -> Result<Vec<Measured>> {
    let points: Vec<&spice::Record> = records.iter().filter(|r| r.kind == "point").collect();
    if points.len() != count {
        bail!("the deck echoed {} points of {count}", points.len());
    }
    let mut out = Vec::with_capacity(count);
    for (id, record) in points.iter().enumerate() {
        if record.value("id")? as usize != id {
            bail!("point {id} came back as {}", record.text("id")?);
        }
        if record.outcome()? != Outcome::Captured {
            bail!("point {id}: the output did not make both edges ({})", record.outcome()?.name());
        }
        let (da, sa, db, sb) = (record.value("da")?, record.value("sa")?, record.value("db")?, record.value("sb")?);
        let values = if bench.first == Edge::Rise { [da, sa, db, sb] } else { [db, sb, da, sa] };
        out.push(Measured { values });
    }
    Ok(out)
}

/// The contamination delay of an arc at a point: the faster of Q rising and Q falling.
pub fn contamination_delay(arc: &ArcModel, x: f64, y: f64) -> Result<f64> {
    let rise = arc.tables.iter().find(|t| t.name == "cell_rise").ok_or_else(|| anyhow!("no cell_rise table"))?;
    let fall = arc.tables.iter().find(|t| t.name == "cell_fall").ok_or_else(|| anyhow!("no cell_fall table"))?;
    Ok(crate::table::lookup(rise, x, y)?.min(crate::table::lookup(fall, x, y)?))
}

/// Result of one arc: the tables, or the reason it is left out.
pub struct ArcResult {
    pub model: std::result::Result<ArcModel, String>,
    pub rounds: usize,
    pub points: usize,
    /// the worst centre of the last round: table, error over half the bound, error and
    /// measured value
    pub worst_centre: Option<(String, f64, f64, f64)>,
    /// the final grid and every refinement point, for the build folder
    pub grid: Grid,
    pub measured: PointSet,
}

/// Refine and test one arc. Transition values are divided by the slew derate, as Liberty
/// reads them.
#[allow(clippy::too_many_arguments)]
pub fn characterise_arc(
    runner: &Runner,
    setting: &Setting,
    subckt: &Subckt,
    cell: &CellDesc,
    arc: &ArcDesc,
    initial: Grid,
    seed: u64,
) -> Result<ArcResult> {
    let side = arc.side_states.first().cloned().unwrap_or_default();
    if arc.side_states.len() > 1 {
        bail!("{}: arcs with several side states are not supported yet", cell.name);
    }
    let bench = bench_for(cell, arc, &side)?;
    let mut grid = initial;
    let mut points = PointSet::default();
    let mut rounds = 0;
    let mut worst_centre;
    loop {
        rounds += 1;
        let wanted: Vec<(f64, f64)> = refinement_points(&grid).into_iter().filter(|(x, y)| points.get(*x, *y).is_none()).collect();
        let deck = deck(setting, subckt, cell, arc, &bench, &wanted, &format!("round {rounds}"))?;
        let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
        let measured = read_points(&output.records, &bench, wanted.len()).with_context(|| deck.name.clone())?;
        for (&(x, y), m) in wanted.iter().zip(measured) {
            points.measured.insert((x.to_bits(), y.to_bits()), m);
        }
        let splits = plan_splits(&grid, &points)?;
        worst_centre = splits.worst_centre.clone();
        if splits.slew_intervals.is_empty() && splits.load_intervals.is_empty() {
            break;
        }
        grid = match next_grid(&grid, &splits) {
            Ok(next) => next,
            Err(reason) => {
                let points_measured = points.measured.len();
                return Ok(ArcResult {
                    model: Err(format!("{} to {}: {reason}", arc.related_pin, arc.pin)),
                    rounds,
                    points: points_measured,
                    worst_centre,
                    grid,
                    measured: points,
                });
            }
        };
    }

    // tables on the final grid
    let derate = setting.conditions.slew_derate_from_library;
    let mut tables = Vec::new();
    for (t, name) in TABLES.iter().enumerate() {
        if !arc.tables.iter().any(|n| n == name) {
            continue;
        }
        let scale = if name.ends_with("transition") { 1.0 / derate } else { 1.0 };
        let values = grid
            .slews
            .iter()
            .map(|&x| grid.loads.iter().map(|&y| points.get(x, y).map(|m| m.values[t] * scale)).collect::<Option<Vec<f64>>>())
            .collect::<Option<Vec<Vec<f64>>>>()
            .ok_or_else(|| anyhow!("a grid point has no measurement"))?;
        tables.push(Table { name: name.to_string(), index_1: grid.slews.clone(), index_2: grid.loads.clone(), values });
    }

    // test points, drawn now that the grid is final
    let drawn = test_points(&grid, seed);
    let deck = deck(setting, subckt, cell, arc, &bench, &drawn, "test points")?;
    let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
    let measured = read_points(&output.records, &bench, drawn.len()).with_context(|| deck.name.clone())?;
    let mut test_points = Vec::new();
    for (&(x, y), m) in drawn.iter().zip(&measured) {
        for table in &tables {
            let t = TABLES.iter().position(|n| *n == table.name).unwrap();
            let scale = if table.name.ends_with("transition") { 1.0 / derate } else { 1.0 };
            test_points.push(TestPoint {
                table: table.name.clone(),
                x,
                y,
                predicted: crate::table::lookup(table, x, y)?,
                measured: m.values[t] * scale,
            });
        }
    }


    Ok(ArcResult {
        model: Ok(ArcModel {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            tables,
            side_state: side,
            test_points,
            contamination: bench.contamination.map(str::to_string),
        }),
        rounds,
        points: points.measured.len(),
        worst_centre,
        grid,
        measured: points,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A point set from a function of (slew, load), giving the same value in all four tables.
    fn measured(grid: &Grid, f: impl Fn(f64, f64) -> f64) -> PointSet {
        let mut set = PointSet::default();
        for (x, y) in refinement_points(grid) {
            let v = f(x, y);
            set.measured.insert((x.to_bits(), y.to_bits()), Measured { values: [v; 4] });
        }
        set
    }

    fn grid() -> Grid {
        Grid { slews: vec![10e-12, 100e-12, 1000e-12], loads: vec![1e-15, 10e-15, 100e-15] }
    }

    #[test]
    fn bilinear_data_needs_no_split() {
        let g = grid();
        let set = measured(&g, |x, y| 50e-12 + 0.3 * x + 2e3 * y + 1e13 * x * y);
        let splits = plan_splits(&g, &set).unwrap();
        assert!(splits.slew_intervals.is_empty() && splits.load_intervals.is_empty());
    }

    #[test]
    fn a_miss_along_slew_splits_only_slew() {
        let g = grid();
        // curved in slew only, worst in the last slew interval
        let set = measured(&g, |x, y| 20e-12 + 2e3 * y + 4e8 * x * x);
        let splits = plan_splits(&g, &set).unwrap();
        assert!(splits.slew_intervals.contains(&1), "{splits:?}");
        assert!(splits.load_intervals.is_empty(), "{splits:?}");
    }

    #[test]
    fn a_miss_along_load_splits_only_load() {
        let g = grid();
        let set = measured(&g, |x, y| 20e-12 + 0.3 * x + 2e16 * y * y);
        let splits = plan_splits(&g, &set).unwrap();
        assert!(splits.load_intervals.contains(&1), "{splits:?}");
        assert!(splits.slew_intervals.is_empty(), "{splits:?}");
    }

    #[test]
    fn split_halves_the_named_intervals() {
        let axis = split_axis(&[1.0, 2.0, 4.0], &BTreeSet::from([1]));
        assert_eq!(axis, vec![1.0, 2.0, 3.0, 4.0]);
        assert_eq!(split_axis(&[1.0, 2.0], &BTreeSet::new()), vec![1.0, 2.0]);
    }

    #[test]
    fn a_miss_just_past_half_the_bound_splits() {
        let g = Grid { slews: vec![0.0 + 1e-12, 2e-12], loads: vec![1e-15, 2e-15] };
        let mut set = measured(&g, |_, _| 100e-12);
        let centre = (midpoint(g.slews[0], g.slews[1]), midpoint(g.loads[0], g.loads[1]));
        let just_inside = Measured { values: [100e-12 / (1.0 + 0.0249); 4] };
        set.measured.insert((centre.0.to_bits(), centre.1.to_bits()), just_inside);
        let splits = plan_splits(&g, &set).unwrap();
        assert!(splits.slew_intervals.is_empty() && splits.load_intervals.is_empty());
        let just_past = Measured { values: [100e-12 * (1.0 - 0.0251); 4] };
        set.measured.insert((centre.0.to_bits(), centre.1.to_bits()), just_past);
        let splits = plan_splits(&g, &set).unwrap();
        assert_eq!(splits.slew_intervals.len() + splits.load_intervals.len(), 1, "{splits:?}");
    }

    #[test]
    fn test_points_lie_inside_cells_and_off_every_refinement_point() {
        let g = Grid { slews: geometric(10e-12, 1.5e-9, 7), loads: geometric(0.5e-15, 0.16e-12, 7) };
        let drawn = test_points(&g, 130);
        assert_eq!(drawn.len(), 36);
        let refinement: BTreeSet<(u64, u64)> = refinement_points(&g).into_iter().map(|(x, y)| (x.to_bits(), y.to_bits())).collect();
        for (k, &(x, y)) in drawn.iter().enumerate() {
            assert!(!refinement.contains(&(x.to_bits(), y.to_bits())));
            let (i, j) = (k / 6, k % 6);
            assert!(x > g.slews[i] && x < g.slews[i + 1] && y > g.loads[j] && y < g.loads[j + 1]);
            // never on a centre or an edge midpoint line
            assert!((x - midpoint(g.slews[i], g.slews[i + 1])).abs() > 0.01 * (g.slews[i + 1] - g.slews[i]));
            assert!((y - midpoint(g.loads[j], g.loads[j + 1])).abs() > 0.01 * (g.loads[j + 1] - g.loads[j]));
        }
        // the last interval of each axis holds a point
        assert!(drawn.iter().any(|(x, y)| *x > g.slews[5] && *y > g.loads[5]));
        assert_eq!(test_points(&g, 130), drawn, "same seed, same points");
        assert_ne!(test_points(&g, 131), drawn);
    }

    #[test]
    fn an_axis_just_past_the_cap_leaves_the_arc_out() {
        let fifteen = Grid { slews: geometric(1e-12, 1e-9, 15), loads: geometric(1e-15, 1e-13, 15) };
        let one = Splits { slew_intervals: BTreeSet::from([3]), worst_centre: Some(("cell_fall".into(), 1.5, 1.5e-12, 40e-12)), ..Default::default() };
        let sixteen = next_grid(&fifteen, &one).unwrap();
        assert_eq!((sixteen.slews.len(), MAX_VALUES), (16, 16));
        let reason = next_grid(&sixteen, &one).unwrap_err();
        assert!(reason.contains("16 slews") && reason.contains("cap of 16") && reason.contains("cell_fall") && reason.contains("1.50 times"), "{reason}");
        let load_split = Splits { load_intervals: BTreeSet::from([0]), ..Default::default() };
        let sixteen_loads = next_grid(&fifteen, &load_split).unwrap();
        assert_eq!(sixteen_loads.loads.len(), 16);
        assert!(next_grid(&sixteen_loads, &load_split).unwrap_err().contains("16 loads"));
    }

    /// A 12 by 12 grid like the one inv_1's cell_fall reached under the old cap.
    fn twelve_by_twelve() -> Grid {
        Grid { slews: geometric(10e-12, 1.5e-9, 12), loads: geometric(0.5e-15, 0.07e-12, 12) }
    }

    fn centre(g: &Grid, i: usize, j: usize) -> (f64, f64) {
        (midpoint(g.slews[i], g.slews[i + 1]), midpoint(g.loads[j], g.loads[j + 1]))
    }

    /// the slew edge of cell (i, j) at its lower load
    fn slew_edge(g: &Grid, i: usize, j: usize) -> (f64, f64) {
        (midpoint(g.slews[i], g.slews[i + 1]), g.loads[j])
    }

    /// the load edge of cell (i, j) at its lower slew
    fn load_edge(g: &Grid, i: usize, j: usize) -> (f64, f64) {
        (g.slews[i], midpoint(g.loads[j], g.loads[j + 1]))
    }

    /// Bilinear data, which interpolation predicts exactly, with the named points moved so that
    /// the prediction there misses by the given factor of half the bound. The data stay above
    /// 40 ps, where the 2.5 % term of the bound is the larger.
    fn bilinear_moved(g: &Grid, moved: &[((f64, f64), f64)]) -> PointSet {
        let mut set = measured(g, |x, y| 100e-12 + 0.2 * x + 1e3 * y + 2e12 * x * y);
        for &((x, y), factor) in moved {
            let exact = set.get(x, y).unwrap().values[0];
            let value = exact / (1.0 + MISS_PCT / 100.0 * factor);
            set.measured.insert((x.to_bits(), y.to_bits()), Measured { values: [value; 4] });
        }
        set
    }

    #[test]
    fn the_next_slew_split_goes_to_the_worst_centre_not_the_worst_edge() {
        let g = twelve_by_twelve();
        // the last slew interval holds the worst centre, behind a small edge miss; two other
        // intervals have centres that barely miss and far larger edge misses
        let set = bilinear_moved(
            &g,
            &[
                (centre(&g, 10, 4), 1.7),
                (slew_edge(&g, 10, 4), 1.2),
                (centre(&g, 3, 6), 1.1),
                (slew_edge(&g, 3, 6), 4.0),
                (centre(&g, 6, 2), 1.05),
                (slew_edge(&g, 6, 2), 3.0),
            ],
        );
        let splits = plan_splits(&g, &set).unwrap();
        assert_eq!(splits.slew_intervals, BTreeSet::from([3, 6, 10]), "{splits:?}");
        assert!(splits.load_intervals.is_empty(), "{splits:?}");
        let (table, over, ..) = splits.worst_centre.clone().unwrap();
        assert!(table == "cell_rise" && (over - 1.7).abs() < 1e-6, "{splits:?}");
        let next = next_grid(&g, &splits).unwrap();
        assert_eq!(next.slews, split_axis(&g.slews, &BTreeSet::from([10])));
        assert_eq!(next.loads, g.loads);
    }

    #[test]
    fn of_two_missing_centres_the_worse_is_split_in_both_orders() {
        let g = twelve_by_twelve();
        // (slew factors of cells (10, 4) and (3, 6), load factors of cells (5, 9) and (8, 2),
        // then the slew and load intervals expected to split)
        for (slew_factors, load_factors, expected) in [
            ((1.9, 1.3), (1.4, 2.2), (10, 2)),
            ((1.3, 1.9), (2.2, 1.4), (3, 9)),
        ] {
            let set = bilinear_moved(
                &g,
                &[
                    (centre(&g, 10, 4), slew_factors.0),
                    (slew_edge(&g, 10, 4), 2.0),
                    (centre(&g, 3, 6), slew_factors.1),
                    (slew_edge(&g, 3, 6), 2.0),
                    (centre(&g, 5, 9), load_factors.0),
                    (load_edge(&g, 5, 9), 2.0),
                    (centre(&g, 8, 2), load_factors.1),
                    (load_edge(&g, 8, 2), 2.0),
                ],
            );
            let splits = plan_splits(&g, &set).unwrap();
            assert_eq!((&splits.slew_intervals, &splits.load_intervals), (&BTreeSet::from([3, 10]), &BTreeSet::from([2, 9])), "{splits:?}");
            let next = next_grid(&g, &splits).unwrap();
            assert_eq!(next.slews, split_axis(&g.slews, &BTreeSet::from([expected.0])), "{slew_factors:?}");
            assert_eq!(next.loads, split_axis(&g.loads, &BTreeSet::from([expected.1])), "{load_factors:?}");
        }
    }

    #[test]
    fn a_round_splits_the_worst_interval_of_each_axis() {
        let ten = Grid { slews: geometric(1e-12, 1e-9, 10), loads: geometric(1e-15, 1e-13, 3) };
        for need in [BTreeMap::from([(1, 1.5), (4, 3.0), (7, 2.0)]), BTreeMap::from([(1, 2.0), (4, 3.0), (7, 1.5)])] {
            let wanted = Splits {
                slew_intervals: BTreeSet::from([1, 4, 7]),
                slew_need: need,
                load_intervals: BTreeSet::from([0, 1]),
                load_need: BTreeMap::from([(0, 1.2), (1, 4.0)]),
                ..Default::default()
            };
            let next = next_grid(&ten, &wanted).unwrap();
            assert_eq!(next.slews.len(), 11);
            assert!(next.slews.contains(&midpoint(ten.slews[4], ten.slews[5])));
            assert_eq!(next.loads.len(), 4);
            assert!(next.loads.contains(&midpoint(ten.loads[1], ten.loads[2])));
        }
    }

    #[test]
    fn a_tie_splits_the_lower_interval() {
        let g = twelve_by_twelve();
        // factors set directly, since moved points rarely give exactly equal ones
        let wanted = Splits {
            slew_intervals: BTreeSet::from([3, 10]),
            load_intervals: BTreeSet::from([2, 9]),
            slew_need: BTreeMap::from([(3, 1.5), (10, 1.5)]),
            load_need: BTreeMap::from([(2, 1.6), (9, 1.6)]),
            ..Default::default()
        };
        let next = next_grid(&g, &wanted).unwrap();
        assert_eq!(next.slews, split_axis(&g.slews, &BTreeSet::from([3])));
        assert_eq!(next.loads, split_axis(&g.loads, &BTreeSet::from([2])));
    }

    #[test]
    fn contamination_takes_the_faster_edge_in_both_orders() {
        let table = |name: &str, values: Vec<Vec<f64>>| Table { name: name.into(), index_1: vec![1.0, 2.0], index_2: vec![1.0, 2.0], values };
        // the edges cross inside the cell: rise is faster at the left, fall at the right
        let rise = table("cell_rise", vec![vec![10.0, 30.0], vec![10.0, 30.0]]);
        let fall = table("cell_fall", vec![vec![20.0, 20.0], vec![20.0, 20.0]]);
        for tables in [vec![rise.clone(), fall.clone()], vec![fall.clone(), rise.clone()]] {
            let arc = ArcModel {
                related_pin: "CLK".into(),
                pin: "Q".into(),
                timing_type: "rising_edge".into(),
                timing_sense: None,
                tables,
                side_state: BTreeMap::new(),
                test_points: vec![],
                contamination: Some("tccq".into()),
            };
            assert!((contamination_delay(&arc, 1.5, 1.25).unwrap() - 15.0).abs() < 1e-12);
            assert!((contamination_delay(&arc, 1.5, 1.75).unwrap() - 20.0).abs() < 1e-12);
            // a table of minima would give 17.5 at the middle; the edges give 20
            assert!((contamination_delay(&arc, 1.5, 1.5).unwrap() - 20.0).abs() < 1e-12);
        }
    }

    #[test]
    fn refinement_points_of_a_grid() {
        let g = grid();
        // 9 grid points, 4 centres, 12 edge midpoints
        assert_eq!(refinement_points(&g).len(), 25);
    }

    // benches

    fn cell(name: &str) -> CellDesc {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{name}.toml"));
        CellDesc::load(&path).unwrap()
    }

    fn arc<'a>(cell: &'a CellDesc, related_pin: &str, timing_type: &str) -> &'a ArcDesc {
        cell.arcs.iter().find(|a| a.related_pin == related_pin && a.timing_type == timing_type).unwrap()
    }

    fn side_of(arc: &ArcDesc) -> BTreeMap<String, bool> {
        arc.side_states.first().cloned().unwrap_or_default()
    }

    #[test]
    fn bench_for_picks_each_bench() {
        let inv = cell("sky130_fd_sc_hd__inv_1");
        let bench = bench_for(&inv, &inv.arcs[0], &BTreeMap::new()).unwrap();
        assert_eq!((bench.stimulus, bench.first, bench.contamination), (Stimulus::Ramp, Edge::Fall, None));

        let nand = cell("sky130_fd_sc_hd__nand2_1");
        for (related, other) in [("A", "B"), ("B", "A")] {
            let switching = arc(&nand, related, "combinational");
            let bench = bench_for(&nand, switching, &side_of(switching)).unwrap();
            assert_eq!((bench.stimulus, bench.first), (Stimulus::Ramp, Edge::Fall));
            assert_eq!(bench.side_nodes, BTreeMap::from([(other.to_string(), true)]));
        }

        let flop = cell("sky130_fd_sc_hd__dfxtp_1");
        let bench = bench_for(&flop, arc(&flop, "CLK", "rising_edge"), &BTreeMap::new()).unwrap();
        assert_eq!((bench.stimulus, bench.input_at_b, bench.contamination), (Stimulus::Clock, Edge::Rise, Some("tccq")));
        assert_eq!(bench.data_pin.as_deref(), Some("D"));

        let latch = cell("sky130_fd_sc_hd__dlxtp_1");
        let through = arc(&latch, "D", "combinational");
        let bench = bench_for(&latch, through, &side_of(through)).unwrap();
        assert_eq!((bench.stimulus, bench.first, bench.input_at_b), (Stimulus::Ramp, Edge::Rise, Edge::Fall));
        assert_eq!((bench.contamination, bench.data_pin.as_deref()), (Some("tcdq"), None));
        assert_eq!(bench.side_nodes, BTreeMap::from([("GATE".to_string(), true)]));
        let bench = bench_for(&latch, arc(&latch, "GATE", "rising_edge"), &BTreeMap::new()).unwrap();
        assert_eq!((bench.stimulus, bench.first, bench.input_at_b), (Stimulus::Gate, Edge::Rise, Edge::Rise));
        assert_eq!((bench.contamination, bench.data_pin.as_deref()), (Some("tccq"), Some("D")));
    }

    #[test]
    fn bench_for_refuses_what_it_does_not_know() {
        let latch = cell("sky130_fd_sc_hd__dlxtp_1");
        let through = arc(&latch, "D", "combinational");
        let closed = BTreeMap::from([("GATE".to_string(), false)]);
        for side in [BTreeMap::new(), closed] {
            let message = bench_for(&latch, through, &side).unwrap_err().to_string();
            assert!(message.contains("GATE high"), "{message}");
        }

        let mut falling = arc(&latch, "GATE", "rising_edge").clone();
        falling.timing_type = "falling_edge".into();
        let message = bench_for(&latch, &falling, &BTreeMap::new()).unwrap_err().to_string();
        assert!(message.contains("no table bench for a latch cell's falling_edge arc"), "{message}");

        let setup = arc(&latch, "GATE", "setup_falling");
        assert!(bench_for(&latch, setup, &BTreeMap::new()).is_err());

        let mut other_data = latch.clone();
        other_data.latch.as_mut().unwrap().data_in = "Q".into();
        let message = bench_for(&other_data, arc(&latch, "GATE", "rising_edge"), &BTreeMap::new()).unwrap_err().to_string();
        assert!(message.contains("data_in Q is not an input"), "{message}");

        let nand = cell("sky130_fd_sc_hd__nand2_1");
        let mut both_ways = arc(&nand, "A", "combinational").clone();
        both_ways.timing_sense = Some("non_unate".into());
        assert!(bench_for(&nand, &both_ways, &side_of(&both_ways)).is_err());

        let flop = cell("sky130_fd_sc_hd__dfxtp_1");
        let held = BTreeMap::from([("D".to_string(), true)]);
        let message = bench_for(&flop, arc(&flop, "CLK", "rising_edge"), &held).unwrap_err().to_string();
        assert!(message.contains("ties no side inputs"), "{message}");
    }

    // decks

    fn setting() -> Setting {
        super::super::testing::setting(50.0, 50.0)
    }

    fn subckt(name: &str, ports: &str) -> Subckt {
        crate::netlist::find(&format!(".subckt {name} {ports}\n.ends\n"), name).unwrap()
    }

    fn deck_text(cell: &CellDesc, arc: &ArcDesc, ports: &str) -> String {
        let bench = bench_for(cell, arc, &side_of(arc)).unwrap();
        let text = deck(&setting(), &subckt(&cell.name, ports), cell, arc, &bench, &[(1e-10, 2e-15)], "test").unwrap().text;
        spice::check_control(&text).unwrap();
        text
    }

    #[test]
    fn side_inputs_are_tied_in_the_deck() {
        let nand = cell("sky130_fd_sc_hd__nand2_1");
        let text = deck_text(&nand, arc(&nand, "B", "combinational"), "A B VGND VNB VPB VPWR Y");
        assert!(text.contains("v_side_a side_a 0 1.500000e0"), "{text}");
        assert!(text.contains("x1 side_a in 0 0 vpwr vpwr out sky130_fd_sc_hd__nand2_1"), "{text}");
    }

    #[test]
    fn latch_decks_hold_the_gate_or_drive_it() {
        let latch = cell("sky130_fd_sc_hd__dlxtp_1");
        let ports = "D GATE VGND VNB VPB VPWR Q";

        let text = deck_text(&latch, arc(&latch, "D", "combinational"), ports);
        assert!(text.contains("v_side_gate side_gate 0 1.500000e0"), "{text}");
        assert!(text.contains("x1 in side_gate 0 0 vpwr vpwr out sky130_fd_sc_hd__dlxtp_1"), "{text}");

        let text = deck_text(&latch, arc(&latch, "GATE", "rising_edge"), ports);
        assert!(text.contains("x1 d in 0 0 vpwr vpwr out sky130_fd_sc_hd__dlxtp_1"), "{text}");
        assert!(text.contains("vd d 0 pwl(") && text.contains("alterparam tw ="), "{text}");
        assert!(!text.contains("side_"), "{text}");
    }

}
