// make signoff on the output and exit status of a stand-in for signoff

mod common;

use common::*;
use std::os::unix::fs::PermissionsExt;
use std::process::Command;
use std::sync::Mutex;

/// A thread that forks while another is still writing its stand-in can hold the file open
/// for writing, and exec then fails with "Text file busy", so the cases run one at a time.
static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

struct Outcome {
    passed: bool,
    printed: String,
    log: Option<String>,
    arguments: Option<String>,
}

/// Runs `make -s signoff` with a stand-in that prints `lines` and exits with `status`, or
/// with a program that does not exist when `lines` is None.
fn signoff_target(name: &str, lines: Option<&[&str]>, status: i32) -> Outcome {
    signoff_target_with(name, lines, status, &[])
}

fn signoff_target_with(name: &str, lines: Option<&[&str]>, status: i32, variables: &[&str]) -> Outcome {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let folder = scratch(&format!("signoff-{name}"));
    let program = folder.join("signoff");
    let arguments = folder.join("arguments");
    let build = folder.join("build");

    if let Some(lines) = lines {
        let mut script = format!("#!/bin/sh\nprintf '%s\\n' \"$*\" > '{}'\n", arguments.display());
        for line in lines {
            assert!(!line.contains('\''), "{line}");
            script += &format!("printf '%s\\n' '{line}'\n");
        }
        script += &format!("exit {status}\n");
        std::fs::write(&program, script).unwrap();
        std::fs::set_permissions(&program, std::fs::Permissions::from_mode(0o755)).unwrap();
    }

    let mut command = Command::new("make");
    command
        .current_dir(root())
        .args(["-s", "signoff"])
        .arg(format!("SIGNOFF={}", program.display()))
        .arg(format!("BUILD={}", build.display()))
        .args(variables);
    // under make check the outer make's flags, variables and jobserver would reach this one
    for variable in ["MAKEFLAGS", "MFLAGS", "MAKELEVEL", "SIGNOFF", "BUILD", "SIGNOFF_CONFIG"] {
        command.env_remove(variable);
    }
    let (passed, printed) = run(&mut command);

    let log = std::fs::read_to_string(build.join("signoff.log")).ok();
    let arguments = std::fs::read_to_string(&arguments).ok();
    std::fs::remove_dir_all(&folder).ok();
    Outcome { passed, printed, log, arguments }
}

fn fails_saying(name: &str, lines: &[&str], status: i32, reason: &str) {
    let outcome = signoff_target(name, Some(lines), status);
    assert!(!outcome.passed, "{lines:?} with exit {status} passed:\n{}", outcome.printed);
    assert!(outcome.printed.contains(&format!("signoff did not pass: {reason}")), "{}", outcome.printed);

    // the log is kept and printed whole
    let expected: String = lines.iter().map(|line| format!("{line}\n")).collect();
    assert_eq!(outcome.log.as_deref(), Some(expected.as_str()));
    assert!(outcome.printed.contains(&expected), "{}", outcome.printed);
}

#[test]
fn signoff_pass_with_exit_0_passes() {
    let outcome = signoff_target("pass", Some(&["checking", "SIGNOFF PASS"]), 0);
    assert!(outcome.passed, "{}", outcome.printed);
    assert_eq!(outcome.printed, "checking\nSIGNOFF PASS\n");
    assert_eq!(outcome.log.as_deref(), Some("checking\nSIGNOFF PASS\n"));
    assert_eq!(outcome.arguments.as_deref(), Some("run signoff/eptick.toml\n"));
}

#[test]
fn the_default_job_is_signed_off_on_its_own_configuration() {
    let outcome = signoff_target_with("default", Some(&["SIGNOFF PASS"]), 0, &["SIGNOFF_CONFIG=signoff/default.toml"]);
    assert!(outcome.passed, "{}", outcome.printed);
    assert_eq!(outcome.arguments.as_deref(), Some("run signoff/default.toml\n"));
    let outcome = signoff_target_with("default-open", Some(&["SIGNOFF OPEN"]), 0, &["SIGNOFF_CONFIG=signoff/default.toml"]);
    assert!(!outcome.passed, "{}", outcome.printed);
}

/// Each configuration judges exactly the cells of its job, in the job's order.
#[test]
fn each_configuration_names_its_jobs_cells() {
    for (config, job) in [("signoff/eptick.toml", "jobs/ci.toml"), ("signoff/default.toml", "jobs/default.toml")] {
        let read = |path: &str| -> toml::Table { std::fs::read_to_string(root().join(path)).unwrap().parse().unwrap() };
        let judged = read(config)["library"]["cells"].clone();
        let built = read(job)["cells"].clone();
        assert_eq!(judged, built, "{config} and {job}");
    }
}

#[test]
fn signoff_pass_with_its_checks_after_it_passes() {
    let outcome = signoff_target("pass-checks", Some(&["SIGNOFF PASS (lock, liberty 5 of 5, arcs 75 of 75)"]), 0);
    assert!(outcome.passed, "{}", outcome.printed);
}

#[test]
fn signoff_passed_fails() {
    fails_saying("passed", &["SIGNOFF PASSED"], 0, "its last line, \"SIGNOFF PASSED\", is not SIGNOFF PASS (exit status 0)");
}

#[test]
fn signoff_open_fails() {
    fails_saying("open", &["SIGNOFF OPEN"], 0, "its last line, \"SIGNOFF OPEN\", is not SIGNOFF PASS (exit status 0)");
}

#[test]
fn signoff_pass_with_exit_1_fails() {
    fails_saying("pass-exit-1", &["SIGNOFF PASS"], 1, "it exited with status 1");
}

#[test]
fn an_empty_log_fails() {
    fails_saying("empty", &[], 0, "it printed nothing (exit status 0)");
}

#[test]
fn signoff_pass_before_a_later_line_fails() {
    fails_saying("later-line", &["SIGNOFF PASS", "note: one more line"], 0, "its last line, \"note: one more line\", is not SIGNOFF PASS (exit status 0)");
}

#[test]
fn a_missing_signoff_program_fails() {
    let outcome = signoff_target("missing", None, 0);
    assert!(!outcome.passed, "{}", outcome.printed);
    assert!(outcome.printed.contains("signoff did not pass: it exited with status 127"), "{}", outcome.printed);
}
