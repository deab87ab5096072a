//! The pending check that CI runs after signoff.

use std::path::PathBuf;
use std::process::Command;

fn check(list: &str, found: Option<&str>, name: &str) -> (bool, String) {
    let folder = std::env::temp_dir().join(format!("eptick-pending-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let list_path = folder.join("pending");
    std::fs::write(&list_path, list).unwrap();
    let found_path = folder.join("misses.txt");
    match found {
        Some(text) => std::fs::write(&found_path, text).unwrap(),
        None => {
            std::fs::remove_file(&found_path).ok();
        }
    }
    let other_path = folder.join("misses_other.txt");
    std::fs::write(&other_path, "miss:other:x  listed elsewhere\n").unwrap();
    let script: PathBuf = [env!("CARGO_MANIFEST_DIR"), "signoff", "pending_check.sh"].iter().collect();
    let output = Command::new("sh").arg(script).arg(&list_path).arg(&found_path).arg(&other_path).output().unwrap();
    std::fs::remove_dir_all(&folder).ok();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string())
}

#[test]
fn listed_misses_that_match_pass() {
    let (ok, text) = check("# head\nplan:cell:x  not built\nmiss:setup_fit:c:fall:10p:10p  search 1 ps, fit 4 ps\nmiss:other:x  y\n", Some("miss:setup_fit:c:fall:10p:10p  search 1 ps, fit 4 ps\n"), "clean");
    assert!(ok, "{text}");
    assert!(text.contains("3 rows pending"), "{text}");
}

#[test]
fn an_unlisted_miss_fails() {
    let (ok, text) = check("plan:cell:x  not built\nmiss:other:x  y\n", Some("miss:setup_fit:c:rise:10p:10p  search 1 ps, fit 4 ps\n"), "unlisted");
    assert!(!ok && text.contains("not listed"), "{text}");
}

#[test]
fn a_stale_miss_row_fails() {
    let (ok, text) = check("miss:setup_fit:c:rise:10p:10p  old\nmiss:other:x  y\n", Some(""), "stale");
    assert!(!ok && text.contains("no longer shows"), "{text}");
}

#[test]
fn left_out_parts_are_held_to_the_build_like_misses() {
    let (ok, text) = check("left_out:arc:c:A-Y  left out\nmiss:other:x  y\n", Some(""), "left-out-stale");
    assert!(!ok && text.contains("no longer shows"), "{text}");
    let (ok, text) = check("miss:other:x  y\n", Some("left_out:arc:c:A-Y  left out\n"), "left-out-new");
    assert!(!ok && text.contains("not listed"), "{text}");
}

#[test]
fn an_accuracy_row_fails() {
    for row in ["eptick:arcs:sky130_fd_sc_hd__inv_1  off", "eptick:reference  off", "eptick:goals:kit_median_error_tt_constraints_pct  off", "verify:contour  off"] {
        let (ok, text) = check(&format!("{row}\n"), Some(""), "accuracy");
        assert!(!ok && text.contains("accuracy check"), "{row}: {text}");
    }
}

#[test]
fn missing_files_fail() {
    let (ok, _) = check("plan:x  y\n", None, "missing");
    assert!(!ok);
}
