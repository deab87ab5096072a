//! Ring oscillator periods from NLDM tables. Each stage's delays are looked up at its input
//! slew and its load, which is the next stage's input capacitance plus the wire on the net.
//! The slews around a ring depend on one another, so they are iterated to a fixed point
//! before the delays are read. An edge runs around the ring twice in a period, once rising
//! and once falling at every stage, so the period is the sum of all the rise and fall delays.

use crate::cell::CellDesc;
use crate::job::Job;
use crate::kit::ShippedCell;
use crate::model::{CellModel, PinCapacitance, Table};
use crate::table::lookup;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

pub const MAX_ROUNDS: usize = 50;
/// The slews have settled when none moves by more than this in a round.
pub const SETTLED: f64 = 0.01e-12;

/// A ring description (tests/cases/rings/*.toml). Stage k drives stage k + 1, and the last
/// stage drives the first.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ring {
    pub name: String,
    pub stages: Vec<Stage>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub cell: String,
    /// the input the signal passes through
    pub pin: String,
    /// every other input, tied high (true) or low
    #[serde(default)]
    pub ties: BTreeMap<String, bool>,
    /// farads on the stage's output net
    pub wire: f64,
}

impl Ring {
    pub fn load(path: &Path) -> Result<Ring> {
        let text = std::fs::read_to_string(path).with_context(|| format!("ring description {}: cannot read", path.display()))?;
        Ring::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Ring> {
        let ring: Ring = toml::from_str(text).map_err(|e| anyhow!("ring description {origin}: {e}"))?;
        ring.check().with_context(|| format!("ring description {origin}"))?;
        Ok(ring)
    }

    fn check(&self) -> Result<()> {
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("ring name {:?} must be letters, digits and underscores", self.name);
        }
        if self.stages.len() < 3 {
            bail!("ring {} has {} stages, and a ring needs at least 3 to oscillate", self.name, self.stages.len());
        }
        for (k, stage) in self.stages.iter().enumerate() {
            if !(stage.wire.is_finite() && stage.wire >= 0.0) {
                bail!("ring {}, stage {k}: wire capacitance {} is not a capacitance", self.name, stage.wire);
            }
            if stage.ties.contains_key(&stage.pin) {
                bail!("ring {}, stage {k}: pin {} is in the loop and tied as well", self.name, stage.pin);
            }
        }
        Ok(())
    }

    pub fn cells(&self) -> BTreeSet<String> {
        self.stages.iter().map(|s| s.cell.clone()).collect()
    }
}

// library

/// One combinational arc as the predictor needs it.
#[derive(Debug, Clone, PartialEq)]
pub struct StageArc {
    pub related_pin: String,
    pub pin: String,
    pub timing_sense: Option<String>,
    /// the side state the tables were measured in, where the source records it
    pub side_state: Option<BTreeMap<String, bool>>,
    pub tables: Vec<Table>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StageCell {
    pub name: String,
    pub capacitances: Vec<PinCapacitance>,
    pub arcs: Vec<StageArc>,
}

impl StageCell {
    pub fn from_model(model: &CellModel) -> StageCell {
        let arcs = model
            .arcs
            .iter()
            .filter(|a| a.timing_type == "combinational")
            .map(|a| StageArc {
                related_pin: a.related_pin.clone(),
                pin: a.pin.clone(),
                timing_sense: a.timing_sense.clone(),
                side_state: Some(a.side_state.clone()),
                tables: a.tables.clone(),
            })
            .collect();
        StageCell { name: model.name.clone(), capacitances: model.capacitances.clone(), arcs }
    }

    /// The kit's timing groups carry no side state; the function alone says which one the
    /// tables belong to.
    pub fn from_shipped(cell: &ShippedCell) -> StageCell {
        let arcs = cell
            .arcs
            .iter()
            .map(|a| StageArc {
                related_pin: a.related_pin.clone(),
                pin: a.pin.clone(),
                timing_sense: a.timing_sense.clone(),
                side_state: None,
                tables: a.tables.clone(),
            })
            .collect();
        StageCell { name: cell.name.clone(), capacitances: cell.capacitances.clone(), arcs }
    }
}

/// The cells a prediction may use, and why each of the others is absent.
#[derive(Debug, Clone, Default)]
pub struct Library {
    /// what the tables are, for messages and reports
    pub source: String,
    pub cells: BTreeMap<String, StageCell>,
    pub absent: BTreeMap<String, String>,
}

/// Our measured cells. A cell counts only when it would be written to the library, because
/// a cell is written whole or not at all.
pub fn our_library(build: &Path, cells_folder: &Path, names: &BTreeSet<String>) -> Library {
    let mut library = Library { source: "our tables".into(), ..Default::default() };
    for name in names {
        let found = CellDesc::load(&cells_folder.join(format!("{name}.toml")))
            .and_then(|desc| Ok((desc, crate::output::read_model(build, name)?)));
        match found {
            Ok((desc, model)) => match crate::output::left_out_reason(&desc, &model) {
                None => {
                    library.cells.insert(name.clone(), StageCell::from_model(&model));
                }
                Some(reason) => {
                    library.absent.insert(name.clone(), format!("it is left out of the library: {reason}"));
                }
            },
            Err(error) => {
                library.absent.insert(name.clone(), format!("{error:#}"));
            }
        }
    }
    library
}

/// The kit's shipped tables, for the comparison only.
pub fn shipped_library(lib: &Path, names: &BTreeSet<String>) -> Library {
    let mut library = Library { source: "the shipped tables".into(), ..Default::default() };
    for name in names {
        match crate::kit::shipped_cell(lib, name) {
            Ok(cell) => {
                library.cells.insert(name.clone(), StageCell::from_shipped(&cell));
            }
            Err(error) => {
                library.absent.insert(name.clone(), format!("{error:#}"));
            }
        }
    }
    library
}

// prediction

/// A rise and a fall value of one quantity.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Edges {
    pub rise: f64,
    pub fall: f64,
}

impl Edges {
    fn same(value: f64) -> Edges {
        Edges { rise: value, fall: value }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct StagePrediction {
    pub cell: String,
    pub pin: String,
    pub output: String,
    pub inverting: bool,
    /// slews on the input net, by that net's edge
    pub slew_in: Edges,
    /// by the output's edge
    pub load: Edges,
    pub delay: Edges,
    pub slew_out: Edges,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub ring: String,
    pub stages: Vec<StagePrediction>,
    pub rounds: usize,
    pub period: f64,
}

struct Resolved<'a> {
    label: String,
    cell: &'a str,
    pin: &'a str,
    output: &'a str,
    inverting: bool,
    load: Edges,
    cell_rise: &'a Table,
    cell_fall: &'a Table,
    rise_transition: &'a Table,
    fall_transition: &'a Table,
}

impl Resolved<'_> {
    /// The input slew behind each output edge.
    fn causes(&self, slew_in: Edges) -> Edges {
        if self.inverting {
            Edges { rise: slew_in.fall, fall: slew_in.rise }
        } else {
            slew_in
        }
    }

    fn look(&self, table: &Table, slew: f64, load: f64) -> Result<f64> {
        lookup(table, slew, load)
            .with_context(|| format!("{}: {} at input slew {:.3} ps and load {:.4} fF", self.label, table.name, slew * 1e12, load * 1e15))
    }

    fn slew_out(&self, slew_in: Edges) -> Result<Edges> {
        let cause = self.causes(slew_in);
        Ok(Edges { rise: self.look(self.rise_transition, cause.rise, self.load.rise)?, fall: self.look(self.fall_transition, cause.fall, self.load.fall)? })
    }

    fn delay(&self, slew_in: Edges) -> Result<Edges> {
        let cause = self.causes(slew_in);
        Ok(Edges { rise: self.look(self.cell_rise, cause.rise, self.load.rise)?, fall: self.look(self.cell_fall, cause.fall, self.load.fall)? })
    }
}

fn level(high: bool) -> &'static str {
    if high {
        "high"
    } else {
        "low"
    }
}

fn resolve<'a>(ring: &'a Ring, library: &'a Library) -> Result<Vec<Resolved<'a>>> {
    let mut out = Vec::new();
    for (k, stage) in ring.stages.iter().enumerate() {
        let label = format!("ring {}, stage {k} ({} {})", ring.name, stage.cell, stage.pin);
        let cell = library.cells.get(&stage.cell).ok_or_else(|| match library.absent.get(&stage.cell) {
            Some(reason) => anyhow!("{label}: {} have no cell {}, because {reason}", library.source, stage.cell),
            None => anyhow!("{label}: {} have no cell {}", library.source, stage.cell),
        })?;
        let inputs: Vec<&str> = cell.capacitances.iter().map(|c| c.pin.as_str()).collect();
        if !inputs.contains(&stage.pin.as_str()) {
            bail!("{label}: {} has no input pin {} (its inputs are {})", stage.cell, stage.pin, inputs.join(", "));
        }
        let arcs: Vec<&StageArc> = cell.arcs.iter().filter(|a| a.related_pin == stage.pin).collect();
        let arc = match arcs.as_slice() {
            [arc] => *arc,
            [] => bail!("{label}: {} has no combinational arc from {} in {}", stage.cell, stage.pin, library.source),
            _ => bail!("{label}: {} has {} arcs from {}, and a ring stage drives one output", stage.cell, arcs.len(), stage.pin),
        };
        let inverting = match arc.timing_sense.as_deref() {
            Some("negative_unate") => true,
            Some("positive_unate") => false,
            other => bail!("{label}: arc {} to {} is {other:?}, so the edge it passes on is not fixed", arc.related_pin, arc.pin),
        };

        // ties: every other input, and the tables' own side state
        for input in inputs.iter().filter(|p| **p != stage.pin) {
            if !stage.ties.contains_key(*input) {
                bail!("{label}: input {input} of {} is neither in the loop nor tied", stage.cell);
            }
        }
        for tied in stage.ties.keys() {
            if !inputs.contains(&tied.as_str()) {
                bail!("{label}: ties {tied}, which is not an input of {}", stage.cell);
            }
        }
        if let Some(side) = &arc.side_state {
            for (tied, high) in &stage.ties {
                match side.get(tied) {
                    Some(measured) if measured == high => {}
                    Some(measured) => bail!(
                        "{label}: the tables of arc {} to {} were measured with {tied} {}, and the ring ties it {}",
                        arc.related_pin,
                        arc.pin,
                        level(*measured),
                        level(*high)
                    ),
                    None => bail!("{label}: the tables of arc {} to {} record no state of {tied}, which the ring ties {}", arc.related_pin, arc.pin, level(*high)),
                }
            }
        }

        let table = |name: &str| {
            arc.tables.iter().find(|t| t.name == name).ok_or_else(|| anyhow!("{label}: arc {} to {} has no {name} table", arc.related_pin, arc.pin))
        };
        let (cell_rise, cell_fall) = (table("cell_rise")?, table("cell_fall")?);
        let (rise_transition, fall_transition) = (table("rise_transition")?, table("fall_transition")?);
        out.push(Resolved {
            label,
            cell: &stage.cell,
            pin: &stage.pin,
            output: &arc.pin,
            inverting,
            load: Edges::same(stage.wire),
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
        });
    }

    // loads: the next stage's input, by the edge on the net, and the wire
    let count = out.len();
    for (k, stage) in out.iter_mut().enumerate() {
        let next = &ring.stages[(k + 1) % count];
        let capacitance = library.cells[&next.cell].capacitances.iter().find(|c| c.pin == next.pin).expect("checked above");
        stage.load.rise += capacitance.rise;
        stage.load.fall += capacitance.fall;
    }

    let inverting = out.iter().filter(|s| s.inverting).count();
    if inverting % 2 == 0 {
        bail!("ring {} has {inverting} inverting stages, an even number, so it settles instead of oscillating", ring.name);
    }
    Ok(out)
}

pub fn predict(ring: &Ring, library: &Library) -> Result<Prediction> {
    let stages = resolve(ring, library)?;
    let count = stages.len();

    // Net k feeds stage k. Every net starts at the smallest slew of the table it feeds, and
    // each round passes the ring once in order, so a stage sees the slew its neighbour gave
    // in the same round.
    let mut nets: Vec<Edges> = stages.iter().map(|s| Edges::same(s.rise_transition.index_1[0].max(s.fall_transition.index_1[0]))).collect();
    let mut rounds = 0;
    loop {
        rounds += 1;
        let mut moved: f64 = 0.0;
        for (k, stage) in stages.iter().enumerate() {
            let out = stage.slew_out(nets[k])?;
            let next = &mut nets[(k + 1) % count];
            moved = moved.max((out.rise - next.rise).abs()).max((out.fall - next.fall).abs());
            *next = out;
        }
        if moved <= SETTLED {
            break;
        }
        if rounds == MAX_ROUNDS {
            bail!(
                "ring {}: the slews did not settle in {MAX_ROUNDS} rounds; in the last round one still moved by {:.4} ps, more than {:.2} ps",
                ring.name,
                moved * 1e12,
                SETTLED * 1e12
            );
        }
    }

    let mut out = Vec::with_capacity(count);
    for (k, stage) in stages.iter().enumerate() {
        out.push(StagePrediction {
            cell: stage.cell.to_string(),
            pin: stage.pin.to_string(),
            output: stage.output.to_string(),
            inverting: stage.inverting,
            slew_in: nets[k],
            load: stage.load,
            delay: stage.delay(nets[k])?,
            slew_out: nets[(k + 1) % count],
        });
    }
    let period = out.iter().map(|s| s.delay.rise + s.delay.fall).sum();
    Ok(Prediction { ring: ring.name.clone(), stages: out, rounds, period })
}

// report

fn pair(edges: Edges, scale: f64) -> String {
    format!("{:.2} / {:.2}", edges.rise * scale, edges.fall * scale)
}

fn short(cell: &str) -> &str {
    cell.strip_prefix(crate::pending::CELL_PREFIX).unwrap_or(cell)
}

/// Each stage of our prediction, with the shipped tables' delays beside it.
pub fn stage_table(ours: &Prediction, shipped: Option<&Prediction>) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "| stage | cell | input slew ps | load fF | delay ps | output slew ps | shipped: input slew ps | shipped: load fF | shipped: delay ps |\n|---|---|---|---|---|---|---|---|---|"
    );
    for (k, stage) in ours.stages.iter().enumerate() {
        let other = shipped.and_then(|p| p.stages.get(k));
        let _ = writeln!(
            out,
            "| {k} | {} {} to {} | {} | {} | {} | {} | {} | {} | {} |",
            short(&stage.cell),
            stage.pin,
            stage.output,
            pair(stage.slew_in, 1e12),
            pair(stage.load, 1e15),
            pair(stage.delay, 1e12),
            pair(stage.slew_out, 1e12),
            other.map_or(String::new(), |s| pair(s.slew_in, 1e12)),
            other.map_or(String::new(), |s| pair(s.load, 1e15)),
            other.map_or(String::new(), |s| pair(s.delay, 1e12)),
        );
    }
    out
}

/// A ring with both predictions, for `eptick ring` and its report.
pub struct Predicted {
    pub ring: Ring,
    pub ours: Result<Prediction>,
    pub shipped: Result<Prediction>,
}

pub fn predict_all(rings: &[Ring], ours: &Library, shipped: &Library) -> Vec<Predicted> {
    rings.iter().map(|ring| Predicted { ring: ring.clone(), ours: predict(ring, ours), shipped: predict(ring, shipped) }).collect()
}

pub fn report(predicted: &[Predicted]) -> String {
    let mut out = String::from("# Ring oscillator periods from the tables\n\n");
    out.push_str(
        "Each stage lists rise / fall values: the slews of its input net, the load on its output by the output's edge, \
         and its delays by the output's edge. The shipped columns repeat the prediction with the kit's own tables and \
         pin capacitances, which are read for this comparison only.\n\n",
    );
    let _ = writeln!(out, "| ring | stages | period, our tables, ps | period, shipped tables, ps | shipped less ours |\n|---|---|---|---|---|");
    for p in predicted {
        let ours = p.ours.as_ref().map_or("failed".to_string(), |o| format!("{:.2}", o.period * 1e12));
        let (shipped, difference) = match (&p.ours, &p.shipped) {
            (Ok(o), Ok(s)) => (format!("{:.2}", s.period * 1e12), format!("{:+.1} %", (s.period - o.period) / o.period * 100.0)),
            (_, Ok(s)) => (format!("{:.2}", s.period * 1e12), String::new()),
            _ => ("failed".to_string(), String::new()),
        };
        let _ = writeln!(out, "| {} | {} | {ours} | {shipped} | {difference} |", p.ring.name, p.ring.stages.len());
    }
    for p in predicted {
        let _ = writeln!(out, "\n## {}\n", p.ring.name);
        match &p.ours {
            Ok(ours) => {
                let _ = write!(out, "Our tables give {:.2} ps; the slews settled in {} rounds", ours.period * 1e12, ours.rounds);
                match &p.shipped {
                    Ok(shipped) => {
                        let _ = writeln!(out, ". The shipped tables give {:.2} ps ({} rounds).\n", shipped.period * 1e12, shipped.rounds);
                    }
                    Err(error) => {
                        let _ = writeln!(out, ". The shipped tables give no period: {error:#}.\n");
                    }
                }
                out.push_str(&stage_table(ours, p.shipped.as_ref().ok()));
            }
            Err(error) => {
                let _ = writeln!(out, "No prediction: {error:#}.");
            }
        }
    }
    out
}

/// `eptick ring RING...`: both predictions of every ring, from the models in the build
/// folder and the kit the job names.
pub fn command(job: &Job, build: &Path, paths: &[String]) -> Result<(String, Vec<Predicted>)> {
    if paths.is_empty() {
        bail!("no ring description is given");
    }
    let rings = paths.iter().map(|p| Ring::load(Path::new(p))).collect::<Result<Vec<_>>>()?;
    let names: BTreeSet<String> = rings.iter().flat_map(Ring::cells).collect();
    let kit = crate::characterise::kit_paths(job)?;
    let ours = our_library(build, Path::new("cells"), &names);
    let shipped = shipped_library(&kit.lib, &names);
    let predicted = predict_all(&rings, &ours, &shipped);
    Ok((report(&predicted), predicted))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::LookupError;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    /// A 2 by 2 table at slews 10 and 100 ps and loads 1 and 5 fF from a function that is
    /// linear in each axis, so bilinear lookup gives it exactly off the grid.
    fn table(name: &str, f: impl Fn(f64, f64) -> f64) -> Table {
        let slews = [10.0, 100.0];
        let loads = [1.0, 5.0];
        Table {
            name: name.into(),
            index_1: slews.iter().map(|s| s * PS).collect(),
            index_2: loads.iter().map(|l| l * FF).collect(),
            values: slews.iter().map(|&s| loads.iter().map(|&l| f(s, l) * PS).collect()).collect(),
        }
    }

    fn inverter(name: &str, rise_transition: impl Fn(f64, f64) -> f64, fall_transition: impl Fn(f64, f64) -> f64, capacitance: (f64, f64)) -> StageCell {
        StageCell {
            name: name.into(),
            capacitances: vec![PinCapacitance { pin: "A".into(), rise: capacitance.0 * FF, fall: capacitance.1 * FF }],
            arcs: vec![StageArc {
                related_pin: "A".into(),
                pin: "Y".into(),
                timing_sense: Some("negative_unate".into()),
                side_state: Some(BTreeMap::new()),
                tables: vec![
                    // cell_rise 10 + 0.2 s + 3 l + 0.01 s l, cell_fall 6 + 0.1 s + 2 l + 0.02 s l (ps, fF)
                    table("cell_rise", |s, l| 10.0 + 0.2 * s + 3.0 * l + 0.01 * s * l),
                    table("cell_fall", |s, l| 6.0 + 0.1 * s + 2.0 * l + 0.02 * s * l),
                    table("rise_transition", rise_transition),
                    table("fall_transition", fall_transition),
                ],
            }],
        }
    }

    fn library(cells: Vec<StageCell>) -> Library {
        Library { source: "the test tables".into(), cells: cells.into_iter().map(|c| (c.name.clone(), c)).collect(), absent: BTreeMap::new() }
    }

    fn ring(count: usize, cell: &str, wire: f64) -> Ring {
        Ring { name: "test".into(), stages: (0..count).map(|_| Stage { cell: cell.into(), pin: "A".into(), ties: BTreeMap::new(), wire }).collect() }
    }

    fn near(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    #[test]
    fn period_by_hand() {
        // Three inverters with pin capacitance 1.5 fF rising and 1.2 fF falling and 0.5 fF
        // of wire, so the loads are 2.0 fF (rise) and 1.7 fF (fall). The transitions, in ps
        // with s in ps and l in fF:
        //   rise  8 + 0.4 s + 4 l + 0.01 s l   at l = 2.0:  16 + 0.42 s
        //   fall  5 + 0.3 s + 2 l + 0.02 s l   at l = 1.7:  8.4 + 0.334 s
        // A rising output follows a falling input, so at the fixed point
        //   r = 16 + 0.42 f and f = 8.4 + 0.334 r, hence r = 19.528 / 0.85972 = 22.714372 ps
        //   and f = 15.986600 ps.
        // The delays at those slews:
        //   cell_rise(f, 2.0) = 10 + 0.2 f + 6 + 0.02 f = 16 + 0.22 f = 19.517052 ps
        //   cell_fall(r, 1.7) = 6 + 0.1 r + 3.4 + 0.034 r = 9.4 + 0.134 r = 12.443726 ps
        // and the period is 3 (19.517052 + 12.443726) = 95.882335 ps.
        let cell = inverter("inv", |s, l| 8.0 + 0.4 * s + 4.0 * l + 0.01 * s * l, |s, l| 5.0 + 0.3 * s + 2.0 * l + 0.02 * s * l, (1.5, 1.2));
        let prediction = predict(&ring(3, "inv", 0.5 * FF), &library(vec![cell])).unwrap();
        let r = 19.528 / 0.85972;
        let f = 8.4 + 0.334 * r;
        assert!(near(r, 22.714372, 1e-6) && near(f, 15.986600, 1e-6));
        for stage in &prediction.stages {
            assert!(near(stage.slew_in.rise * 1e12, r, 1e-3) && near(stage.slew_in.fall * 1e12, f, 1e-3), "{stage:?}");
            assert!(near(stage.load.rise * 1e15, 2.0, 1e-9) && near(stage.load.fall * 1e15, 1.7, 1e-9));
            assert!(near(stage.delay.rise * 1e12, 19.517052, 1e-3) && near(stage.delay.fall * 1e12, 12.443726, 1e-3), "{stage:?}");
        }
        assert!(near(prediction.period * 1e12, 95.882335, 3e-3), "{}", prediction.period * 1e12);
        assert!(prediction.rounds > 1 && prediction.rounds < MAX_ROUNDS);
    }

    /// Transitions s' = a + b s at every load of the table (b below 1), on a three-stage ring
    /// that starts every slew at 10 ps. The ring is passed in order, so after round r the
    /// error of the slew k stages on from net 0 is b^(3(r-1)+k) e0, with e0 = 10 ps - s*.
    /// From round 2 on, the largest move of a round is that of net 1,
    /// |e0| b^(3r-5) (1 - b^3). The move wanted in round 50 is given in ps.
    fn slow_ring(b: f64, last_move: f64) -> (Ring, Library) {
        let moves = |e0: f64| e0 * b.powi(3 * 50 - 5) * (1.0 - b.powi(3));
        let e0 = last_move / moves(1.0);
        let fixed = 10.0 + e0;
        let a = fixed * (1.0 - b);
        // the load is the table's first, 1 fF, where the load terms vanish
        let mut cell = inverter("inv", move |s, l| a + b * s + 0.3 * (l - 1.0), move |s, l| a + b * s + 0.2 * (l - 1.0), (1.0, 1.0));
        // the tables must reach past the fixed point, so their upper slew is moved there
        for table in &mut cell.arcs[0].tables {
            let upper = (fixed + 20.0) * PS;
            let lower = table.index_1[0];
            for j in 0..2 {
                let (v0, v1) = (table.values[0][j], table.values[1][j]);
                let slope = (v1 - v0) / (table.index_1[1] - lower);
                table.values[1][j] = v0 + slope * (upper - lower);
            }
            table.index_1[1] = upper;
        }
        (ring(3, "inv", 0.0), library(vec![cell]))
    }

    #[test]
    fn settling_in_the_last_allowed_round_passes() {
        // in round 50 the largest move is 0.0099 ps, in round 49 it was 0.0099 / b^3 ps
        let b: f64 = 0.95;
        assert!(0.0099 / b.powi(3) > 0.01);
        let (ring, library) = slow_ring(b, 0.0099);
        let prediction = predict(&ring, &library).unwrap();
        assert_eq!(prediction.rounds, MAX_ROUNDS);
    }

    #[test]
    fn a_ring_still_moving_after_the_last_round_fails() {
        let (ring, library) = slow_ring(0.95, 0.0101);
        let message = format!("{:#}", predict(&ring, &library).unwrap_err());
        assert!(message.contains("did not settle in 50 rounds") && message.contains("0.0101 ps"), "{message}");
    }

    #[test]
    fn a_ring_whose_slews_swing_back_and_forth_fails() {
        // s' = 105 - s at the load of 1 fF: the slews go 10, 95, 10 ... ps and never settle
        let cell = inverter("inv", |s, l| 105.0 - s + 0.1 * (l - 1.0), |s, l| 105.0 - s + 0.2 * (l - 1.0), (1.0, 1.0));
        let message = format!("{:#}", predict(&ring(3, "inv", 0.0), &library(vec![cell])).unwrap_err());
        assert!(message.contains("did not settle in 50 rounds"), "{message}");
    }

    fn out_of_range(error: &anyhow::Error) -> (&str, &'static str) {
        match error.downcast_ref::<LookupError>() {
            Some(LookupError::OutOfRange { table, axis, .. }) => (table.as_str(), *axis),
            _ => panic!("expected a lookup past the table, got {error:#}"),
        }
    }

    #[test]
    fn a_load_one_step_past_the_table_fails() {
        // 1 fF of pin capacitance and the wire bring the load to the table's last 5 fF, then
        // just past it
        let cell = || inverter("inv", |s, l| 8.0 + 0.4 * s + 4.0 * l, |s, l| 5.0 + 0.3 * s + 2.0 * l, (1.0, 1.0));
        assert!(predict(&ring(3, "inv", 4.0 * FF), &library(vec![cell()])).is_ok());
        let error = predict(&ring(3, "inv", 4.0 * FF * (1.0 + 1e-6)), &library(vec![cell()])).unwrap_err();
        assert_eq!(out_of_range(&error).1, "index_2");
        let message = format!("{error:#}");
        assert!(message.contains("ring test, stage 0 (inv A)") && message.contains("not extrapolated"), "{message}");
    }

    #[test]
    fn a_slew_one_step_past_the_table_fails() {
        // transitions c + 0.5 s + 8 l at the load of 5 fF have their fixed point at
        // 2 (c + 40) ps: the table's last 100 ps for c = 10, and 100.1 ps for c = 10.05. The
        // slews rise towards it from 10 ps, so the first stays inside and the second leaves.
        let transition = |c: f64| move |s: f64, l: f64| c + 0.5 * s + 8.0 * l;
        let inside = inverter("inv", transition(10.0), transition(10.0), (1.0, 1.0));
        let prediction = predict(&ring(3, "inv", 4.0 * FF), &library(vec![inside])).unwrap();
        assert!(near(prediction.stages[0].slew_in.rise, 100.0 * PS, 0.02 * PS));
        let past = inverter("inv", transition(10.05), transition(10.05), (1.0, 1.0));
        let error = predict(&ring(3, "inv", 4.0 * FF), &library(vec![past])).unwrap_err();
        assert_eq!(out_of_range(&error), ("rise_transition", "index_1"));
    }

    fn nand() -> StageCell {
        let mut cell = inverter("nand", |s, l| 8.0 + 0.4 * s + 4.0 * l, |s, l| 5.0 + 0.3 * s + 2.0 * l, (1.0, 1.1));
        cell.capacitances.push(PinCapacitance { pin: "B".into(), rise: 1.3 * FF, fall: 1.4 * FF });
        cell.arcs[0].side_state = Some(BTreeMap::from([("B".to_string(), true)]));
        cell
    }

    fn enabled_ring(tie: Option<bool>) -> Ring {
        let mut ring = ring(5, "nand", 0.2 * FF);
        for stage in &mut ring.stages {
            if let Some(high) = tie {
                stage.ties.insert("B".into(), high);
            }
        }
        ring
    }

    #[test]
    fn a_tied_input_must_match_the_side_state_of_the_tables() {
        let library = library(vec![nand()]);
        assert!(predict(&enabled_ring(Some(true)), &library).is_ok());
        let message = format!("{:#}", predict(&enabled_ring(Some(false)), &library).unwrap_err());
        assert!(message.contains("measured with B high, and the ring ties it low"), "{message}");
        let message = format!("{:#}", predict(&enabled_ring(None), &library).unwrap_err());
        assert!(message.contains("input B of nand is neither in the loop nor tied"), "{message}");
    }

    #[test]
    fn a_cell_or_pin_the_library_does_not_have_fails() {
        let mut library = library(vec![nand()]);
        library.absent.insert("inv_gone".into(), "it is left out of the library: A to Y left out".into());

        let mut wrong_cell = enabled_ring(Some(true));
        wrong_cell.stages[2].cell = "inv_gone".into();
        let message = format!("{:#}", predict(&wrong_cell, &library).unwrap_err());
        assert!(message.contains("stage 2") && message.contains("no cell inv_gone, because it is left out"), "{message}");

        let mut unknown = enabled_ring(Some(true));
        unknown.stages[1].cell = "nokit_inv".into();
        assert!(format!("{:#}", predict(&unknown, &library).unwrap_err()).contains("the test tables have no cell nokit_inv"));

        let mut wrong_pin = enabled_ring(Some(true));
        wrong_pin.stages[3].pin = "C".into();
        let message = format!("{:#}", predict(&wrong_pin, &library).unwrap_err());
        assert!(message.contains("stage 3") && message.contains("nand has no input pin C"), "{message}");

        let mut wrong_tie = enabled_ring(Some(true));
        wrong_tie.stages[0].ties.insert("D".into(), true);
        assert!(format!("{:#}", predict(&wrong_tie, &library).unwrap_err()).contains("ties D, which is not an input of nand"));
    }

    #[test]
    fn an_even_ring_is_refused() {
        let cell = inverter("inv", |s, l| 8.0 + 0.4 * s + 4.0 * l, |s, l| 5.0 + 0.3 * s + 2.0 * l, (1.0, 1.0));
        let message = format!("{:#}", predict(&ring(4, "inv", 0.0), &library(vec![cell])).unwrap_err());
        assert!(message.contains("4 inverting stages, an even number"), "{message}");
    }

    #[test]
    fn our_library_holds_only_cells_the_written_library_would() {
        let build = std::env::temp_dir().join(format!("eptick-ring-library-{}", std::process::id()));
        std::fs::create_dir_all(build.join("models")).unwrap();
        let empty = CellModel {
            name: "sky130_fd_sc_hd__inv_1".into(),
            area: 3.75,
            capacitances: vec![PinCapacitance { pin: "A".into(), rise: 2e-15, fall: 2e-15 }],
            arcs: vec![],
            constraints: vec![],
            excluded: vec![],
            contours: vec![],
            resolution: vec![],
        };
        std::fs::write(build.join("models/sky130_fd_sc_hd__inv_1.json"), serde_json::to_string(&empty).unwrap()).unwrap();
        let names = BTreeSet::from(["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__inv_4".to_string(), "nokit_inv".to_string()]);
        let library = our_library(&build, Path::new("cells"), &names);
        std::fs::remove_dir_all(&build).ok();
        assert!(library.cells.is_empty());
        assert!(library.absent["sky130_fd_sc_hd__inv_1"].contains("left out of the library: no arc was characterised"));
        assert!(library.absent["sky130_fd_sc_hd__inv_4"].contains("models/sky130_fd_sc_hd__inv_4.json"));
        assert!(library.absent["nokit_inv"].contains("nokit_inv.toml: cannot read"));
    }

    const GOOD: &str = r#"
        name = "three"
        stages = [
            { cell = "inv", pin = "A", wire = 0.0 },
            { cell = "nand", pin = "A", ties = { B = true }, wire = 1.0e-15 },
            { cell = "inv", pin = "A", wire = 2.0e-15 },
        ]
    "#;

    #[test]
    fn a_description_reads() {
        let ring = Ring::parse(GOOD, "good").unwrap();
        assert_eq!(ring.stages.len(), 3);
        assert_eq!(ring.stages[1].ties.get("B"), Some(&true));
        assert_eq!(ring.cells(), BTreeSet::from(["inv".to_string(), "nand".to_string()]));
    }

    #[test]
    fn missing_and_garbled_descriptions_fail() {
        let missing = format!("{:#}", Ring::load(Path::new("tests/cases/rings/nokit_ring.toml")).unwrap_err());
        assert!(missing.contains("nokit_ring.toml: cannot read"), "{missing}");
        let cases = [
            (GOOD.replace("wire = 2.0e-15", "wire = \"2 fF\""), "invalid type"),
            (GOOD.replace(", wire = 0.0", ""), "missing field `wire`"),
            (GOOD.replace("pin = \"A\", wire = 0.0", "pin = \"A\", wires = 0.0"), "unknown field `wires`"),
            (GOOD.replace("wire = 1.0e-15", "wire = -1.0e-15"), "is not a capacitance"),
            (GOOD.replace("ties = { B = true }", "ties = { A = true }"), "in the loop and tied"),
            (GOOD.replace("{ cell = \"inv\", pin = \"A\", wire = 2.0e-15 },", ""), "needs at least 3"),
            (GOOD.replace("name = \"three\"", "name = \"three rings\""), "letters, digits and underscores"),
            (GOOD.replace("]", ""), "ring description garbled:"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", Ring::parse(&text, "garbled").unwrap_err());
            assert!(message.contains(expected), "{expected}: {message}");
        }
    }
}
