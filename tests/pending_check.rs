// eptick pending on a small build: two libraries, contours.csv and two misses files

use eptick::contour::model::CSV_HEADER;
use std::path::Path;
use std::process::Command;

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

const MAIN_LIB: &str = r#"/* main library */
library ("eptick_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0;
    }
}
"#;

const CONTOUR_LIB: &str = r#"library ("eptick_sky130_fd_sc_hd__tt_025C_1v80_contours") {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
    }
}
"#;

fn contours_csv() -> String {
    format!(
        "{CSV_HEADER}\n\
         {FLOP},D,rise,10.0000,10.0000,80.0000,-20.0000,visited\n\
         {FLOP},D,rise,10.0000,10.0000,60.0000,10.0000,visited\n\
         {FLOP},D,fall,10.0000,10.0000,90.0000,-30.0000,visited\n"
    )
}

/// Runs the check on `list` against a build whose misses.txt holds `misses`, after
/// `change` has had its way with the build folder.
fn check_after(list: &str, misses: &str, name: &str, change: impl FnOnce(&Path)) -> (bool, String) {
    let folder = std::env::temp_dir().join(format!("eptick-pending-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("pending"), list).unwrap();
    std::fs::write(folder.join("misses.txt"), misses).unwrap();
    std::fs::write(folder.join("misses_verify_contour.txt"), format!("left_out:contour:{LATCH}:rise  misses unseen points by 7.47 ps\n")).unwrap();
    std::fs::write(folder.join("main.lib"), MAIN_LIB).unwrap();
    std::fs::write(folder.join("contours.lib"), CONTOUR_LIB).unwrap();
    std::fs::write(folder.join("contours.csv"), contours_csv()).unwrap();
    change(&folder);

    let output = Command::new(env!("CARGO_BIN_EXE_eptick"))
        .arg("pending")
        .arg(folder.join("pending"))
        .arg("--lib")
        .arg(folder.join("main.lib"))
        .arg("--lib")
        .arg(folder.join("contours.lib"))
        .arg("--contours")
        .arg(folder.join("contours.csv"))
        .arg(folder.join("misses.txt"))
        .arg(folder.join("misses_verify_contour.txt"))
        .output()
        .unwrap();
    std::fs::remove_dir_all(&folder).ok();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn check(list: &str, misses: &str, name: &str) -> (bool, String) {
    check_after(list, misses, name, |_| {})
}

/// The latch contour row that the second misses file always holds.
fn latch_row() -> String {
    format!("left_out:contour:{LATCH}:rise  traced, and left out: misses the direct hold search by 7.47 ps\n")
}

#[test]
fn a_clean_list_passes_and_is_printed() {
    let inverter = format!("left_out:arc:{INVERTER}:A-Y  cell_fall misses by 1.70 ps\nleft_out:cell:{INVERTER}  A to Y left out\n");
    let list = format!("# head\nplan:rings  not built\n{inverter}eptick:liberty:{INVERTER}/tt/present  left out\n{}", latch_row());
    let (ok, text) = check(&list, &inverter, "clean");
    assert!(ok, "{text}");
    assert!(text.contains("5 rows pending"), "{text}");
    assert!(text.contains("  plan:rings  not built"), "{text}");
}

#[test]
fn a_miss_of_a_written_arc_fails() {
    let row = format!("miss:setup_fit:{FLOP}:fall:10p:10p  search 88.06 ps, fit 85.65 ps\n");
    let (ok, text) = check(&format!("{row}{}", latch_row()), &row, "written-miss");
    assert!(!ok, "{text}");
    assert!(text.contains(&format!("{FLOP} stands in")) && text.contains("main.lib") && text.contains("contours.lib"), "{text}");

    let row = format!("miss:verify_contour:{LATCH}:setup_falling:rise_constraint:136.9ps:59.4ps  table 129.44 ps, direct 119.42 ps\n");
    let (ok, text) = check(&format!("{row}{}", latch_row()), &row, "written-table");
    assert!(!ok && text.contains(&format!("{LATCH} stands in")), "{text}");
}

#[test]
fn a_left_out_arc_of_an_absent_cell_passes() {
    let row = format!("left_out:arc:{INVERTER}:A-Y  cell_fall misses by 1.70 ps\n");
    let (ok, text) = check(&format!("{row}{}", latch_row()), &row, "absent-arc");
    assert!(ok, "{text}");
}

#[test]
fn a_left_out_cell_that_is_written_fails() {
    let row = format!("left_out:cell:{LATCH}  setup_falling left out\n");
    let (ok, text) = check(&format!("{row}{}", latch_row()), &row, "written-cell");
    assert!(!ok && text.contains(&format!("{LATCH} stands in")), "{text}");
}

#[test]
fn a_garbled_row_fails() {
    for (row, why) in [
        (format!("miss:verify_contour:{FLOP}_setup_rising_fall_constraint_at_clock_slew_136.9_ps,_data_slew_59.4_ps  old form"), "not a cell name"),
        ("left_out:arc  left out".to_string(), "at least 3"),
        (format!("left_out:arc:{INVERTER}:A-Y"), "no reason"),
        (format!("left_out:contour:{INVERTER}:both  left out"), "neither rise nor fall"),
    ] {
        let key = row.split_whitespace().next().unwrap();
        let (ok, text) = check(&format!("{row}\n{}", latch_row()), &format!("{key}  found\n"), "garbled");
        assert!(!ok && text.contains("garbled") && text.contains(why), "{row}: {text}");
    }
}

#[test]
fn an_accuracy_row_fails() {
    for key in [
        "eptick:arcs",
        "eptick:arcs:sky130_fd_sc_hd__inv_1",
        "eptick:reference",
        "eptick:goals:kit_median_error_tt_constraints_pct",
        "plan:kit_median",
        "verify:contour",
    ] {
        let (ok, text) = check(&format!("{key}  off\n{}", latch_row()), "", "accuracy");
        assert!(!ok && text.contains("accuracy check"), "{key}: {text}");
    }
}

#[test]
fn a_stale_row_fails() {
    // signoff's row for a cell the library holds
    let (ok, text) = check(&format!("eptick:liberty:{LATCH}/tt/present  left out\n{}", latch_row()), "", "stale-signoff");
    assert!(!ok && text.contains("stale"), "{text}");

    // a listed miss that this build no longer shows
    let (ok, text) = check(&format!("left_out:arc:{INVERTER}:A-Y  left out\n{}", latch_row()), "", "stale-miss");
    assert!(!ok && text.contains("no longer shows"), "{text}");
}

#[test]
fn an_unlisted_miss_fails() {
    let (ok, text) = check(&format!("plan:rings  not built\n{}", latch_row()), &format!("left_out:cell:{INVERTER}  A to Y left out\n"), "unlisted");
    assert!(!ok && text.contains("not listed"), "{text}");
    assert!(text.contains(&format!("left_out:cell:{INVERTER}  A to Y left out")), "{text}");
}

#[test]
fn contour_rows_pass_when_absent_and_fail_when_present() {
    let (ok, text) = check(&latch_row(), "", "contour-absent");
    assert!(ok, "{text}");

    let trace = format!("left_out:contour_trace:{LATCH}:fall:10p:30p  no crossing\n");
    let (ok, text) = check(&format!("{trace}{}", latch_row()), &trace, "trace-absent");
    assert!(ok, "{text}");

    // the flip-flop's D-falling contour stands in contours.csv and its cell in the contour library
    let row = format!("left_out:contour:{FLOP}:fall  misses\n");
    let (ok, text) = check(&format!("{row}{}", latch_row()), &row, "contour-present");
    assert!(!ok && text.contains("contours.csv") && text.contains("contours.lib"), "{text}");

    // present in the contour library alone
    let (ok, text) = check_after(&format!("{row}{}", latch_row()), &row, "contour-library", |folder| {
        std::fs::write(folder.join("contours.csv"), format!("{CSV_HEADER}\n")).unwrap();
    });
    assert!(!ok && text.contains("contours.lib") && !text.contains("the D fall contour"), "{text}");
}

#[test]
fn a_missing_or_garbled_file_fails() {
    let list = latch_row();
    for file in ["pending", "misses.txt", "misses_verify_contour.txt", "main.lib", "contours.lib", "contours.csv"] {
        let (ok, text) = check_after(&list, "", "missing", |folder| std::fs::remove_file(folder.join(file)).unwrap());
        assert!(!ok, "without {file}: {text}");
    }

    let (ok, text) = check_after(&list, "", "unparsed-lib", |folder| std::fs::write(folder.join("main.lib"), &MAIN_LIB[..MAIN_LIB.len() - 3]).unwrap());
    assert!(!ok && text.contains("main.lib"), "{text}");
    let (ok, text) = check_after(&list, "", "garbled-csv", |folder| std::fs::write(folder.join("contours.csv"), "cell,edge\n").unwrap());
    assert!(!ok && text.contains("contours.csv"), "{text}");

    // two main libraries leave the contour check without a contour library
    let (ok, text) = check_after(&list, "", "no-contour-lib", |folder| std::fs::write(folder.join("contours.lib"), MAIN_LIB).unwrap());
    assert!(!ok && text.contains("no contour library"), "{text}");
}
