// eptick report on a small signoff folder of our own

use std::process::Command;

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

/// Delays and slews 10 %, 20 % and 40 % from the kit, a setup 50 ps from it and a hold 7 ps
/// from a negative kit value.
fn reference_csv() -> String {
    format!(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n\
         {INVERTER},A-Y,combinational,cell_rise,0 0,110,100\r\n\
         {INVERTER},A-Y,combinational,rise_transition,0 0,80,100\r\n\
         {FLOP},CLK-Q,rising_edge,cell_fall,1 2,140,100\r\n\
         {FLOP},CLK-D,setup_rising,rise_constraint,0 0,150,100\r\n\
         {FLOP},CLK-D,hold_rising,fall_constraint,0 1,-17,-10\r\n"
    )
}

fn report_json(plain: &str, constraints: &str) -> String {
    format!(
        r#"{{"version": "1.6c", "verdict": "PASS", "figures": {{"kit_median_error_tt_constraints_pct": {constraints}, "kit_median_error_tt_plain_pct": {plain}}}, "checks": {{}}, "inputs": {{}}}}"#
    )
}

/// Runs the command on a signoff folder holding `json` and `csv`, and returns whether it
/// passed, what it printed and the report it wrote.
fn report(name: &str, json: Option<String>, csv: Option<String>) -> (bool, String, Option<String>) {
    let folder = std::env::temp_dir().join(format!("eptick-report-{name}-{}", std::process::id()));
    let signoff = folder.join("signoff");
    std::fs::create_dir_all(signoff.join("models")).unwrap();
    if let Some(json) = json {
        std::fs::write(signoff.join("report.json"), json).unwrap();
    }
    if let Some(csv) = csv {
        std::fs::write(signoff.join("models/reference.tt.csv"), csv).unwrap();
    }

    let output = Command::new(env!("CARGO_BIN_EXE_eptick"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("--build")
        .arg(folder.join("build"))
        .arg("report")
        .arg("--signoff")
        .arg(&signoff)
        .output()
        .unwrap();
    let written = std::fs::read_to_string(folder.join("build/reports/kit_errors.md")).ok();
    std::fs::remove_dir_all(&folder).ok();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text, written)
}

#[test]
fn a_small_signoff_run_is_reported() {
    let (passed, text, written) = report("small", Some(report_json("20.000", "6.0e1")), Some(reference_csv()));
    assert!(passed, "{text}");
    assert!(text.contains("Combinational delay: 1 entries, median 10.00 %"), "{text}");
    assert!(text.contains("Clock-to-Q: 1 entries, median 40.00 %"), "{text}");
    assert!(text.contains("Transition: 1 entries, median 20.00 %"), "{text}");
    assert!(text.contains("Setup: 1 entries, median 50.00 ps"), "{text}");
    assert!(text.contains("Hold: 1 entries, median 7.00 ps"), "{text}");
    assert!(text.contains("Latch D-to-Q: no entries"), "{text}");
    assert!(text.contains("kit_median_error_tt_plain_pct: 20.000 (signoff's report.json)"), "{text}");
    let written = written.unwrap();
    assert!(written.contains("## Recovery\n\nNo entries."), "{written}");
    assert!(written.contains("| `kit_median_error_tt_plain_pct` | 20.000 |"), "{written}");
    assert!(written.contains("| `kit_median_error_tt_constraints_pct` | 6.0e1 |"), "{written}");
}

#[test]
fn missing_and_garbled_inputs_fail_with_no_report() {
    let garbled = reference_csv().replace("1 2,140,100", "1 2,140");
    let cases = [
        ("nojson", None, Some(reference_csv()), "report.json: cannot read"),
        ("nocsv", Some(report_json("20.000", "6.0e1")), None, "reference.tt.csv: cannot read"),
        ("garbled", Some(report_json("20.000", "6.0e1")), Some(garbled), "reference.tt.csv line 4: 6 fields where the header has 7"),
        ("nofigure", Some(r#"{"verdict": "PASS", "figures": {}}"#.to_string()), Some(reference_csv()), "report.json has no figure kit_median_error_tt_plain_pct"),
        ("notnumber", Some(report_json("20.0", "\"60\"")), Some(reference_csv()), "figure kit_median_error_tt_constraints_pct is \"60\", not a number"),
        ("kitzero", Some(report_json("20.0", "60.0")), Some(reference_csv().replace("cell_fall,1 2,140,100", "cell_fall,1 2,140,0")), "line 4: the kit's cell_fall is 0 ps"),
        ("unknown", Some(report_json("20.000", "6.0e1")), Some(reference_csv().replace("rising_edge", "clear")), "line 4: unknown timing_type \"clear\""),
    ];
    for (name, json, csv, says) in cases {
        let (passed, text, written) = report(name, json, csv);
        assert!(!passed && text.contains(says), "{name}: {text}");
        assert!(written.is_none(), "{name}");
    }
}
