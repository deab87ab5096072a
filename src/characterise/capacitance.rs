//! Input pin capacitance as charge over swing: the charge a pin's source delivers during
//! its edge and the settling after it, divided by vdd.

use super::ramp::{full_swing, Edge};
use super::Setting;
use crate::cell::CellDesc;
use crate::model::PinCapacitance;
use crate::netlist::{supply_node, Subckt};
use crate::spice::{self, num, Deck, Record};
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// Held levels of the other inputs while a pin is measured. A flip-flop's clock is held low
/// while D moves and D low while the clock moves.
pub fn deck(setting: &Setting, subckt: &Subckt, cell: &CellDesc, slew: f64) -> Result<Deck> {
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let inputs: Vec<&str> = cell.pins.iter().filter(|p| p.direction == "input").map(|p| p.name.as_str()).collect();
    let ramp = full_swing(c, slew, Edge::Rise)?.max(full_swing(c, slew, Edge::Fall)?);
    let window = ramp + 1e-9;
    let mut sources = String::new();
    let mut measures = String::new();
    for (k, pin) in inputs.iter().enumerate() {
        let node = pin.to_lowercase();
        let rise = 0.2e-9 + (2 * k) as f64 * window;
        let fall = rise + window;
        sources.push_str(&format!(
            "v{node} {node} 0 pwl(0 0 {} 0 {} {} {} {} {} 0)\n",
            num(rise),
            num(rise + ramp),
            num(vdd),
            num(fall),
            num(vdd),
            num(fall + ramp)
        ));
        measures.push_str(&format!(
            "meas tran q_{node}_r integ i(v{node}) from={} to={}\nmeas tran q_{node}_f integ i(v{node}) from={} to={}\n",
            num(rise),
            num(rise + window),
            num(fall),
            num(fall + window)
        ));
        measures.push_str(&format!(
            "let c_{node}_r = abs(q_{node}_r)/{v}\nlet c_{node}_f = abs(q_{node}_f)/{v}\necho \"eptick cap pin={pin} out=1 rise=$&c_{node}_r fall=$&c_{node}_f\"\n",
            v = num(vdd)
        ));
    }
    let outputs: Vec<&str> = cell.pins.iter().filter(|p| p.direction == "output").map(|p| p.name.as_str()).collect();
    let loads: String = outputs.iter().map(|p| format!("c_{0} {0} 0 1e-15\n", p.to_lowercase())).collect();
    let instance = subckt.instance("x1", |port| supply_node(port).or_else(|| cell.pin(port).map(|p| p.name.to_lowercase())))?;
    let t_stop = 0.2e-9 + (2 * inputs.len()) as f64 * window + 0.1e-9;
    let mut params = BTreeMap::new();
    params.insert("title".to_string(), format!("{} input capacitance", cell.name));
    params.insert("models".into(), setting.models.display().to_string());
    params.insert("section".into(), setting.section.clone());
    params.insert("subckt".into(), subckt.text.clone());
    params.insert("temp".into(), num(c.nom_temperature));
    params.insert("vdd".into(), num(vdd));
    params.insert("sources".into(), sources);
    params.insert("instance".into(), instance);
    params.insert("loads".into(), loads);
    params.insert("t_step".into(), num((ramp / 40.0).clamp(0.5e-12, 5e-12)));
    params.insert("t_stop".into(), num(t_stop));
    params.insert("measures".into(), measures);
    Ok(Deck { name: format!("{} capacitance", cell.name), text: spice::render(spice::template("pin_cap")?, &params)? })
}

pub fn read(records: &[Record], cell: &CellDesc) -> Result<Vec<PinCapacitance>> {
    let mut out = Vec::new();
    for pin in cell.pins.iter().filter(|p| p.direction == "input") {
        let Some(record) = records.iter().find(|r| r.kind == "cap" && r.fields.get("pin") == Some(&pin.name)) else {
            bail!("{}: no capacitance line for pin {}", cell.name, pin.name);
        };
        let (rise, fall) = (record.value("rise")?, record.value("fall")?);
        if !(rise > 0.0 && fall > 0.0) {
            bail!("{}: pin {} gave capacitance {rise:e} and {fall:e}", cell.name, pin.name);
        }
        out.push(PinCapacitance { pin: pin.name.clone(), rise, fall });
    }
    Ok(out)
}
