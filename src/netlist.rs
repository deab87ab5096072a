//! Cell subcircuits from the kit's SPICE, or from a netlist file that the job names.

use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

pub fn read(path: &Path, cell: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(path).with_context(|| format!("netlist {}", path.display()))?;
    find(&text, cell).with_context(|| format!("netlist {}", path.display()))
}

pub fn find(text: &str, cell: &str) -> Result<Subckt> {
    let mut lines = text.lines();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        if !words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) || words.next() != Some(cell) {
            continue;
        }
        let ports: Vec<String> = words.take_while(|w| !w.contains('=')).map(str::to_string).collect();
        let mut body = vec![line.to_string()];
        for line in lines.by_ref() {
            body.push(line.to_string());
            if line.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends")) {
                return Ok(Subckt { name: cell.to_string(), ports, text: body.join("\n") + "\n" });
            }
        }
        bail!("subcircuit {cell} has no .ends");
    }
    bail!("no subcircuit named {cell}")
}

impl Subckt {
    /// The instance line, with each port mapped to a deck node.
    pub fn instance(&self, name: &str, node: impl Fn(&str) -> Option<String>) -> Result<String> {
        let mut line = name.to_string();
        for port in &self.ports {
            let Some(net) = node(port) else { bail!("{}: port {port} has no node in the deck", self.name) };
            line.push(' ');
            line.push_str(&net);
        }
        line.push(' ');
        line.push_str(&self.name);
        Ok(line)
    }
}

/// Supply and bulk ports of the kit's cells.
pub fn supply_node(port: &str) -> Option<String> {
    match port {
        "VGND" | "VNB" => Some("0".to_string()),
        "VPWR" | "VPB" => Some("vpwr".to_string()),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = ".subckt other A Y\n.ends\n.subckt cell_a A B VGND VPWR Y\nX0 Y A VGND VGND nfet w=1 l=1\n.ends\n";

    #[test]
    fn finds_the_named_subckt() {
        let cell = find(TEXT, "cell_a").unwrap();
        assert_eq!(cell.ports, ["A", "B", "VGND", "VPWR", "Y"]);
        assert!(cell.text.starts_with(".subckt cell_a") && cell.text.trim_end().ends_with(".ends"));
        let line = cell.instance("x1", |p| supply_node(p).or(Some(p.to_lowercase()))).unwrap();
        assert_eq!(line, "x1 a b 0 vpwr y cell_a");
    }

    #[test]
    fn missing_and_unterminated_fail() {
        assert!(find(TEXT, "nokit_cell").is_err());
        assert!(find(".subckt cell_b A\nX0 a b\n", "cell_b").is_err());
        let cell = find(TEXT, "cell_a").unwrap();
        assert!(cell.instance("x1", supply_node).is_err());
    }
}
