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

/// Level of input `other` while `pin` is measured: the side state of the first arc from
/// `pin` that names it, so the output switches as it does in a path (a NAND input is
/// measured with the other input high and carries its Miller charge), and low where no arc
/// names it. A flip-flop's clock is so held low while D moves and D low while the clock
/// moves.
pub fn held_level(cell: &CellDesc, pin: &str, other: &str) -> bool {
    cell.arcs
        .iter()
        .filter(|a| a.related_pin == pin && a.timing_type == "combinational")
        .find_map(|a| a.side_states.first().and_then(|state| state.get(other).copied()))
        .unwrap_or(false)
}

/// Each input in turn rises and falls in a segment of its own. The other inputs take their
/// held levels at the start of the segment, which then waits `SETTLE` so their charge is
/// gone before the measured pin moves.
pub const SETTLE: f64 = 0.5e-9;

pub fn deck(setting: &Setting, subckt: &Subckt, cell: &CellDesc, slew: f64) -> Result<Deck> {
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let inputs: Vec<&str> = cell.pins.iter().filter(|p| p.direction == "input").map(|p| p.name.as_str()).collect();
    let ramp = full_swing(c, slew, Edge::Rise)?.max(full_swing(c, slew, Edge::Fall)?);
    let window = ramp + 1e-9;
    let segment = SETTLE + 2.0 * window;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let mut sources = String::new();
    let mut measures = String::new();
    for (j, pin) in inputs.iter().enumerate() {
        let node = pin.to_lowercase();
        let held = |k: usize| if k == j { false } else { held_level(cell, inputs[k], pin) };
        let mut points = vec![(0.0, level(held(0)))];
        for k in 0..inputs.len() {
            let begin = 0.2e-9 + k as f64 * segment;
            let (_, last) = *points.last().unwrap();
            if last != level(held(k)) {
                points.push((begin, last));
                points.push((begin + ramp, level(held(k))));
            }
            if k == j {
                let rise = begin + SETTLE;
                let fall = rise + window;
                points.extend([(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]);
                measures.push_str(&format!(
                    "meas tran q_{node}_r integ i(v{node}) from={} to={}\nmeas tran q_{node}_f integ i(v{node}) from={} to={}\n",
                    num(rise),
                    num(rise + window),
                    num(fall),
                    num(fall + window)
                ));
            }
        }
        let pwl: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", num(*t), num(*v))).collect();
        sources.push_str(&format!("v{node} {node} 0 pwl({})\n", pwl.join(" ")));
        measures.push_str(&format!(
            "let c_{node}_r = abs(q_{node}_r)/{v}\nlet c_{node}_f = abs(q_{node}_f)/{v}\necho \"eptick cap pin={pin} out=1 rise=$&c_{node}_r fall=$&c_{node}_f\"\n",
            v = num(vdd)
        ));
    }
    let outputs: Vec<&str> = cell.pins.iter().filter(|p| p.direction == "output").map(|p| p.name.as_str()).collect();
    let loads: String = outputs.iter().map(|p| format!("c_{0} {0} 0 1e-15\n", p.to_lowercase())).collect();
    let instance = subckt.instance("x1", |port| supply_node(port).or_else(|| cell.pin(port).map(|p| p.name.to_lowercase())))?;
    let t_stop = 0.2e-9 + inputs.len() as f64 * segment + 0.1e-9;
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn cell(name: &str) -> CellDesc {
        CellDesc::load(Path::new(&format!("cells/{name}.toml"))).unwrap()
    }

    #[test]
    fn each_input_is_held_where_its_arcs_switch_the_output() {
        let nand = cell("sky130_fd_sc_hd__nand2_1");
        assert!(held_level(&nand, "A", "B") && held_level(&nand, "B", "A"));
        let latch = cell("sky130_fd_sc_hd__dlxtp_1");
        assert!(held_level(&latch, "D", "GATE"));
        assert!(!held_level(&latch, "GATE", "D"));
        let flop = cell("sky130_fd_sc_hd__dfxtp_1");
        assert!(!held_level(&flop, "D", "CLK") && !held_level(&flop, "CLK", "D"));
    }

    #[test]
    fn the_other_input_is_high_before_the_measured_one_moves() {
        let nand = cell("sky130_fd_sc_hd__nand2_1");
        let setting = super::super::testing::setting(50.0, 50.0);
        let subckt = crate::netlist::find(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n", "sky130_fd_sc_hd__nand2_1").unwrap();
        let text = deck(&setting, &subckt, &nand, 50e-12).unwrap().text;
        let vdd = setting.conditions.nom_voltage;
        let ramp = full_swing(&setting.conditions, 50e-12, Edge::Rise).unwrap().max(full_swing(&setting.conditions, 50e-12, Edge::Fall).unwrap());
        let segment = SETTLE + 2.0 * (ramp + 1e-9);
        // B: high from the start through A's segment, low by its own, then up and down
        let b = text.lines().find(|l| l.starts_with("vb b 0 pwl(")).unwrap();
        let expected = [(0.0, vdd), (0.2e-9 + segment, vdd), (0.2e-9 + segment + ramp, 0.0), (0.2e-9 + segment + SETTLE, 0.0)];
        let pwl = b.trim_start_matches("vb b 0 pwl(").trim_end_matches(')');
        let numbers: Vec<f64> = pwl.split_whitespace().map(|n| n.parse().unwrap()).collect();
        for (k, (t, v)) in expected.iter().enumerate() {
            assert!((numbers[2 * k] - t).abs() < 1e-15 && (numbers[2 * k + 1] - v).abs() < 1e-9, "{b}");
        }
        // A: low through its own settling, rising at 0.7 ns, then held high in B's segment
        let a = text.lines().find(|l| l.starts_with("va a 0 pwl(")).unwrap();
        assert!(a.starts_with(&format!("va a 0 pwl({0} {0} {1} {0}", num(0.0), num(0.2e-9 + SETTLE))), "{a}");
        assert!(a.ends_with(&format!("{} {})", num(0.2e-9 + segment + ramp), num(vdd))), "{a}");
        assert!(text.contains(&format!("meas tran q_a_r integ i(va) from={} ", num(0.2e-9 + SETTLE))), "{text}");
    }
}
