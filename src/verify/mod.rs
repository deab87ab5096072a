//! Direct ngspice runs against what the library and the contours predict. Every direct run
//! uses the kit's own netlist, the one signoff simulates, never a netlist the job names, so
//! a damaged characteriser input shows up here as a miss.

pub mod clock_to_q;
pub mod contour;

use std::fmt::Write as _;

/// One compared figure.
#[derive(Debug, Clone)]
pub struct Row {
    pub what: String,
    pub predicted: f64,
    pub measured: f64,
    pub passed: bool,
}

/// Within 5 % or 2 ps, the arc bound.
pub fn within_arc_bound(predicted: f64, measured: f64) -> bool {
    (predicted - measured).abs() <= (0.05 * measured.abs()).max(2e-12)
}

/// Within 5 ps, the contour and constraint bound.
pub fn within_constraint_bound(predicted: f64, measured: f64) -> bool {
    (predicted - measured).abs() <= 5e-12
}

pub fn report(title: &str, rows: &[Row], summary: &str) -> String {
    let mut out = String::new();
    let worst = rows.iter().map(|r| (r.predicted - r.measured).abs()).fold(0.0, f64::max);
    let missed = rows.iter().filter(|r| !r.passed).count();
    let _ = writeln!(out, "# {title}\n");
    let _ = writeln!(out, "{} figures compared, {missed} beyond the bound, worst difference {:.2} ps. {summary}.\n", rows.len(), worst * 1e12);
    let _ = writeln!(out, "| figure | predicted ps | direct ps | difference ps | result |\n|---|---|---|---|---|");
    for row in rows {
        let _ = writeln!(
            out,
            "| {} | {:.2} | {:.2} | {:.2} | {} |",
            row.what,
            row.predicted * 1e12,
            row.measured * 1e12,
            (row.predicted - row.measured) * 1e12,
            if row.passed { "within" } else { "MISSES" }
        );
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bounds_just_past_each_limit() {
        assert!(within_arc_bound(104.99e-12, 100e-12));
        assert!(!within_arc_bound(105.01e-12, 100e-12));
        assert!(!within_arc_bound(94.99e-12, 100e-12));
        assert!(within_arc_bound(11.99e-12, 10e-12));
        assert!(!within_arc_bound(12.01e-12, 10e-12));
        assert!(within_constraint_bound(104.99e-12, 100e-12));
        assert!(!within_constraint_bound(105.01e-12, 100e-12));
        assert!(!within_constraint_bound(94.99e-12, 100e-12));
    }
}
