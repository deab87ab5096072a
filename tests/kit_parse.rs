use eptick::kit::kit_paths;
use eptick::liberty::parse::{self, Value};
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
}

fn kit_lib() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    match kit_paths(&root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80") {
        Ok(paths) => paths.lib,
        Err(e) => panic!("this test reads the kit, set PDK_ROOT: {e:#}"),
    }
}

#[test]
fn continuation_lines_and_comments() {
    let library = parse::read(&case("continuation.lib")).unwrap();
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), Some("demo_parse"));
    assert_eq!(library.simple("time_unit"), Some("1ns"));
    assert_eq!(library.number("long_value").unwrap(), 42.5);

    let template = library.group("lu_table_template", "t2").unwrap();
    assert_eq!(template.simple("variable_1"), Some("input_net_transition"));

    let cell = library.group("cell", "demo_inv").unwrap();
    let timing = cell.group("pin", "Y").unwrap().groups_of("timing").next().unwrap();
    assert_eq!(timing.simple("related_pin"), Some("A"));
    let table = timing.group("cell_rise", "t2").unwrap();
    assert_eq!(table.line, 17);
    assert_eq!(table.floats("index_1").unwrap(), [0.01, 0.1, 1.0]);
    assert_eq!(table.floats("index_2").unwrap(), [0.001, 0.01]);
    assert_eq!(table.float_rows("values").unwrap(), [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]]);
    assert_eq!(table.attr("label"), Some(&Value::Simple("/* kept, strings hold no comments */".into())));
}

#[test]
fn missing_closing_brace_names_line() {
    let path = case("unclosed_brace.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    let error = parse::parse(&text, "unclosed_brace.lib").unwrap_err();
    assert_eq!(error.file, "unclosed_brace.lib");
    assert_eq!(error.line, 1);
    assert!(error.message.contains("library group has no closing brace"), "{error}");
    assert!(error.to_string().starts_with("unclosed_brace.lib:1: "), "{error}");

    let message = format!("{:#}", parse::read(&path).unwrap_err());
    assert!(message.contains("unclosed_brace.lib:1:"), "{message}");
}

#[test]
fn cell_found_by_text_matches_the_whole_file() {
    let lib = kit_lib();
    let text = std::fs::read_to_string(&lib).unwrap();
    let file = lib.display().to_string();

    let library = parse::parse(&text, &file).unwrap();
    assert_eq!(library.groups_of("cell").count(), 428);

    for name in ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"] {
        let alone = parse::parse_cell(&text, &file, name).unwrap().unwrap();
        assert_eq!(&alone, library.group("cell", name).unwrap());
    }

    let header = parse::read_header(&lib).unwrap();
    assert_eq!(header.groups_of("cell").count(), 0);
    assert_eq!(header.attrs, library.attrs[..header.attrs.len()]);
    assert!(parse::parse_cell(&text, &file, "sky130_fd_sc_hd__nocell").unwrap().is_none());
}
