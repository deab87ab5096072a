//! Direct ngspice runs against what the library and the contours predict. Every direct run
//! uses the kit's own netlist, the one signoff simulates, never a netlist the job names, so
//! a damaged characteriser input shows up here as a miss.

pub mod clock_to_q;
pub mod contour;
pub mod knee;
pub mod mixed;
pub mod paths;
pub mod rings;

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

/// The pending rows of left-out contours, one a contour that missed at a point it was
/// measured at or whose search failed there; a left-out contour whose points all passed
/// gives no row.
pub fn left_out_misses(rows: &[(String, Row)]) -> String {
    let mut out = String::new();
    let keys: std::collections::BTreeSet<&String> = rows.iter().map(|(key, _)| key).collect();
    for key in keys {
        let mine: Vec<&Row> = rows.iter().filter(|(k, _)| k == key).map(|(_, r)| r).collect();
        let failed = mine.iter().filter(|r| r.measured.is_nan()).count();
        let missed: Vec<&&Row> = mine.iter().filter(|r| !r.passed && !r.measured.is_nan()).collect();
        if failed == 0 && missed.is_empty() {
            continue;
        }
        let mut parts = Vec::new();
        if !missed.is_empty() {
            let worst = missed.iter().map(|r| (r.predicted - r.measured).abs()).fold(0.0, f64::max);
            parts.push(format!("{} of {} unseen points beyond the 5 ps bound, the worst {:.2} ps from its direct search", missed.len(), mine.len(), worst * 1e12));
        }
        if failed > 0 {
            parts.push(format!("the direct search failed at {failed} of {} unseen points", mine.len()));
        }
        let _ = writeln!(out, "{key}  {}", parts.join("; "));
    }
    out
}

pub fn report(title: &str, rows: &[Row], summary: &str) -> String {
    let mut out = String::new();
    let worst = rows.iter().filter(|r| !r.measured.is_nan()).map(|r| (r.predicted - r.measured).abs()).fold(0.0, f64::max);
    let missed = rows.iter().filter(|r| !r.passed).count();
    let failed = rows.iter().filter(|r| r.measured.is_nan()).count();
    let _ = writeln!(out, "# {title}\n");
    let _ = writeln!(
        out,
        "{} figures compared, {missed} beyond the bound ({failed} of them with a failed search), worst difference {:.2} ps. {summary}.\n",
        rows.len(),
        worst * 1e12
    );
    let _ = writeln!(out, "| figure | predicted ps | direct ps | difference ps | result |\n|---|---|---|---|---|");
    for row in rows {
        if row.measured.is_nan() {
            let _ = writeln!(out, "| {} | {:.2} | search failed | | MISSES |", row.what, row.predicted * 1e12);
            continue;
        }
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

    fn row(predicted: f64, measured: f64) -> Row {
        Row { what: "x".into(), predicted, measured, passed: within_constraint_bound(predicted, measured) }
    }

    #[test]
    fn left_out_rows_only_from_measured_misses_and_failed_searches() {
        let key = |k: &str| format!("left_out:contour:sky130_fd_sc_hd__dlxtp_1:{k}");
        let rows = vec![
            (key("rise"), row(10e-12, 11e-12)),
            (key("rise"), row(10e-12, 12e-12)),
            (key("fall"), row(10e-12, 18e-12)),
            (key("fall"), row(10e-12, 11e-12)),
            (key("fall"), row(10e-12, f64::NAN)),
        ];
        let text = left_out_misses(&rows);
        assert!(!text.contains(":rise"), "{text}");
        assert!(text.contains(":fall  1 of 3 unseen points beyond the 5 ps bound, the worst 8.00 ps"), "{text}");
        assert!(text.contains("the direct search failed at 1 of 3"), "{text}");
        // a failed search is never folded in as a number
        assert!(!report("t", &[row(10e-12, f64::NAN)], "s").contains("NaN"));
        assert!(report("t", &[row(10e-12, f64::NAN)], "s").contains("search failed"));
    }
}
