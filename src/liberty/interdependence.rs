//! A second library for tools that check setup and hold together. Each setup and hold arc
//! pair of a cell gives way to three setup and three hold groups, one of each for every
//! traced contour point, tied by interdependence_id. The rest of every cell is written by
//! the main writer, so the file can be read on its own.

use super::write::{check_cell, check_conditions, check_table, write_cell, write_header, write_template, Writer};
use crate::cell::CellDesc;
use crate::model::{ArcModel, CellModel, Conditions, Table};
use anyhow::{bail, ensure, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

/// Setup and hold tables of one contour point of a constraint arc. Every table's index_1 is
/// the clock slew and index_2 the data slew; the values are in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct InterdependentPoint {
    pub cell: String,
    /// the clock pin (CLK, or GATE for the latch)
    pub related_pin: String,
    pub pin: String,
    /// setup_rising, or setup_falling for the latch
    pub timing_type_setup: String,
    /// hold on the same clock edge as the setup
    pub timing_type_hold: String,
    /// interdependence_id, 1 to 3
    pub id: u32,
    /// setup rise_constraint
    pub rise: Table,
    /// setup fall_constraint
    pub fall: Table,
    /// hold rise_constraint
    pub rise_hold: Table,
    /// hold fall_constraint
    pub fall_hold: Table,
}

const IDS: [u32; 3] = [1, 2, 3];

/// The setup and hold arcs that one set of points stands for.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct Pair<'a> {
    cell: &'a str,
    related_pin: &'a str,
    pin: &'a str,
    setup: &'a str,
    hold: &'a str,
}

impl<'a> Pair<'a> {
    fn of(point: &'a InterdependentPoint) -> Pair<'a> {
        Pair {
            cell: &point.cell,
            related_pin: &point.related_pin,
            pin: &point.pin,
            setup: &point.timing_type_setup,
            hold: &point.timing_type_hold,
        }
    }

    fn covers(&self, arc: &ArcModel) -> bool {
        arc.related_pin == self.related_pin
            && arc.pin == self.pin
            && (arc.timing_type == self.setup || arc.timing_type == self.hold)
    }
}

impl fmt::Display for Pair<'_> {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} and {} arcs {} to {}", self.setup, self.hold, self.related_pin, self.pin)
    }
}

fn is_setup_or_hold(timing_type: &str) -> bool {
    timing_type.starts_with("setup_") || timing_type.starts_with("hold_")
}

/// The Liberty text of a library holding `cells`, with every setup and hold arc replaced by
/// the interdependent groups of `points`.
pub fn write_interdependent_library(
    name: &str,
    conditions: &Conditions,
    cells: &[(CellDesc, CellModel)],
    points: &[InterdependentPoint],
) -> Result<String> {
    check_conditions(conditions)?;

    let mut names = BTreeSet::new();
    for (desc, _) in cells {
        ensure!(names.insert(desc.name.as_str()), "cell {} is given twice", desc.name);
    }
    let pairs = gather(points, &names)?;

    let mut shapes = BTreeSet::new();
    let mut replaced = Vec::new();
    for (desc, model) in cells {
        let (model, ids) = replace(desc, model, &pairs).with_context(|| format!("cell {}", desc.name))?;
        check_cell(desc, &model, &mut shapes).with_context(|| format!("cell {}", desc.name))?;
        replaced.push((model, ids));
    }

    let mut out = Writer::new(conditions);
    out.open("library", name);
    write_header(&mut out, conditions);
    for shape in &shapes {
        write_template(&mut out, shape);
    }
    for ((desc, _), (model, ids)) in cells.iter().zip(&replaced) {
        out.blank();
        write_cell_with_ids(&mut out, conditions, desc, model, ids)?;
    }
    out.close();
    Ok(out.text)
}

// checks

/// Points by the arcs they stand for, each set holding ids 1, 2 and 3 in that order.
fn gather<'a>(
    points: &'a [InterdependentPoint],
    cells: &BTreeSet<&str>,
) -> Result<BTreeMap<Pair<'a>, Vec<&'a InterdependentPoint>>> {
    let mut sets: BTreeMap<Pair, BTreeMap<u32, &InterdependentPoint>> = BTreeMap::new();
    for point in points {
        let pair = Pair::of(point);
        check_point(point, cells)
            .with_context(|| format!("cell {} {pair} interdependence_id {}", point.cell, point.id))?;
        let set = sets.entry(pair.clone()).or_default();
        ensure!(
            set.insert(point.id, point).is_none(),
            "cell {}: interdependence_id {} is given twice for the {pair}",
            point.cell,
            point.id
        );
    }

    let mut pairs = BTreeMap::new();
    for (pair, set) in sets {
        for id in IDS {
            ensure!(set.contains_key(&id), "cell {}: interdependence_id {id} is missing for the {pair}", pair.cell);
        }
        pairs.insert(pair, set.into_values().collect());
    }
    Ok(pairs)
}

fn check_point(point: &InterdependentPoint, cells: &BTreeSet<&str>) -> Result<()> {
    ensure!(cells.contains(point.cell.as_str()), "the cell is not in the library");
    ensure!(IDS.contains(&point.id), "interdependence_id {} is not 1, 2 or 3", point.id);

    let setup_edge = point.timing_type_setup.strip_prefix("setup_");
    let hold_edge = point.timing_type_hold.strip_prefix("hold_");
    ensure!(setup_edge.is_some(), "{} is not a setup timing type", point.timing_type_setup);
    ensure!(hold_edge.is_some(), "{} is not a hold timing type", point.timing_type_hold);
    ensure!(setup_edge == hold_edge, "setup and hold are taken on different clock edges");

    for (role, table, wanted) in [
        ("setup", &point.rise, "rise_constraint"),
        ("setup", &point.fall, "fall_constraint"),
        ("hold", &point.rise_hold, "rise_constraint"),
        ("hold", &point.fall_hold, "fall_constraint"),
    ] {
        ensure!(table.name == wanted, "the {role} {wanted} table is named {}", table.name);
        check_table(table).with_context(|| format!("{role} table {wanted}"))?;
    }
    Ok(())
}

/// The model with its setup and hold arcs replaced, and the id of each replacement in the
/// order the main writer writes them.
fn replace(
    desc: &CellDesc,
    model: &CellModel,
    pairs: &BTreeMap<Pair, Vec<&InterdependentPoint>>,
) -> Result<(CellModel, Vec<(String, u32)>)> {
    let own: Vec<_> = pairs.iter().filter(|(pair, _)| pair.cell == desc.name).collect();

    for arc in model.arcs.iter().filter(|arc| is_setup_or_hold(&arc.timing_type)) {
        ensure!(
            own.iter().any(|(pair, _)| pair.covers(arc)),
            "{} arc {} to {} has no interdependent points",
            arc.timing_type,
            arc.related_pin,
            arc.pin
        );
    }
    for (pair, _) in &own {
        for timing_type in [pair.setup, pair.hold] {
            let present = model.arcs.iter().any(|arc| pair.covers(arc) && arc.timing_type == timing_type);
            ensure!(present, "points are given for the {pair}, but the model has no {timing_type} arc");
        }
    }

    // replacements stand where the first arc of their pair stood
    let mut arcs = Vec::new();
    let mut done = BTreeSet::new();
    for arc in &model.arcs {
        if !is_setup_or_hold(&arc.timing_type) {
            arcs.push((arc.clone(), None));
            continue;
        }
        let (pair, points) =
            own.iter().find(|(pair, _)| pair.covers(arc)).expect("every setup and hold arc is covered");
        if !done.insert(*pair) {
            continue;
        }
        for point in points.iter() {
            let setup = constraint_arc(pair, pair.setup, &point.rise, &point.fall);
            let hold = constraint_arc(pair, pair.hold, &point.rise_hold, &point.fall_hold);
            arcs.push((setup, Some(point.id)));
            arcs.push((hold, Some(point.id)));
        }
    }

    let mut ids = Vec::new();
    for pin in &desc.pins {
        for (arc, id) in arcs.iter().filter(|(arc, _)| arc.pin == pin.name) {
            if let Some(id) = id {
                ids.push((arc.timing_type.clone(), *id));
            }
        }
    }

    let model = CellModel { arcs: arcs.into_iter().map(|(arc, _)| arc).collect(), ..model.clone() };
    Ok((model, ids))
}

fn constraint_arc(pair: &Pair, timing_type: &str, rise: &Table, fall: &Table) -> ArcModel {
    ArcModel {
        related_pin: pair.related_pin.to_string(),
        pin: pair.pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: None,
        tables: vec![rise.clone(), fall.clone()],
        side_state: BTreeMap::new(),
        test_points: Vec::new(),
        contamination: None,
    }
}

// text

/// The main writer's cell, with each interdependence_id set after its group's timing_type.
fn write_cell_with_ids(
    out: &mut Writer,
    conditions: &Conditions,
    desc: &CellDesc,
    model: &CellModel,
    ids: &[(String, u32)],
) -> Result<()> {
    // write_cell has no room for another attribute, so the cell is written apart and the ids
    // are put in as its lines are copied, each checked against the timing_type it follows
    let mut cell = Writer::new(conditions);
    cell.depth = out.depth;
    write_cell(&mut cell, desc, model);

    let mut pending = ids.iter();
    for line in cell.text.lines() {
        out.text.push_str(line);
        out.text.push('\n');

        let attribute = line.trim_start();
        let timing_type = attribute.strip_prefix("timing_type : \"").and_then(|rest| rest.strip_suffix("\";"));
        let Some(timing_type) = timing_type.filter(|t| is_setup_or_hold(t)) else {
            continue;
        };
        match pending.next() {
            Some((wanted, id)) if wanted == timing_type => {
                let indent = &line[..line.len() - attribute.len()];
                out.text.push_str(&format!("{indent}interdependence_id : {id};\n"));
            }
            _ => bail!("cell {}: the written {timing_type} groups do not follow the arcs given", desc.name),
        }
    }
    ensure!(pending.next().is_none(), "cell {}: fewer constraint groups were written than given", desc.name);
    Ok(())
}
