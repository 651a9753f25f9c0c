//! Specs the block cannot meet, refused at their key just past each bound.

use ditsize::{circuit, solver, spec};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> (String, String) {
    let file = format!("tests/cases/{name}");
    let src = std::fs::read_to_string(root().join(&file)).unwrap_or_else(|e| panic!("{file}: {e}"));
    (file, src)
}

fn refused_at(name: &str, key: &str, line: usize) -> String {
    let (file, src) = case(name);
    let e = circuit::parse_checked(&file, &src).expect_err(&format!("{name} was accepted"));
    let msg = format!("{e:#}");
    assert!(msg.starts_with(&format!("{file}:{line}: key `{key}`: ")), "{name}: not refused at `{key}` on line {line}:\n{msg}");
    assert!(!msg.contains(" { ") && !msg.contains("Some("), "{name}: a dump of an internal value:\n{msg}");
    msg
}

fn accepted(name: &str) -> spec::Spec {
    let (file, src) = case(name);
    circuit::parse_checked(&file, &src).unwrap_or_else(|e| panic!("{name} was refused: {e:#}"))
}

/// An empty run folder with the built tables linked in.
fn run_folder(tag: &str) -> PathBuf {
    let tables = root().join("build/tables");
    assert!(tables.join("params.csv").is_file(), "{} is missing (make tables builds it)", tables.join("params.csv").display());
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("refusal-{tag}"));
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    std::os::unix::fs::symlink(&tables, dir.join("tables")).unwrap();
    dir
}

/// `ditsize solve CASE` in a run folder of its own: it must fail with one
/// line on stderr, and leave the folder as it found it. Returns the line.
fn solve_refused(name: &str) -> String {
    let dir = run_folder(name.trim_end_matches(".toml"));
    let out = Command::new(env!("CARGO_BIN_EXE_ditsize"))
        .current_dir(root())
        .arg("--build")
        .arg(&dir)
        .args(["solve", &format!("tests/cases/{name}")])
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr).to_string();
    assert!(!out.status.success(), "{name}: ditsize solve passed:\n{err}");
    let left: Vec<String> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().to_string()).collect();
    assert_eq!(left, vec!["tables".to_string()], "{name}: the refused solve wrote into its run folder");
    let lines: Vec<&str> = err.lines().filter(|l| l.starts_with("ditsize: error: ")).collect();
    assert_eq!(lines.len(), 1, "{name}: {err}");
    lines[0].to_string()
}

#[test]
fn a_supply_past_the_devices_rating_is_refused() {
    assert_eq!(accepted("vdd_at_rating.toml").vdd_v, spec::VDD_MAX_V);
    let msg = refused_at("vdd_above_rating.toml", "vdd_v", 12);
    assert!(msg.contains("1.801 V is above the 1.8 V") && msg.contains("libs.tech/openlane/cvc/models") && msg.contains("at most 1.8 V"), "{msg}");
    refused_at("vdd_3v3.toml", "vdd_v", 12);
    assert_eq!(accepted("vdd_just_above_zero.toml").vdd_v, 0.001);
    refused_at("vdd_zero.toml", "vdd_v", 8);
    let line = solve_refused("vdd_3v3.toml");
    assert!(line.contains("key `vdd_v`: 3.3 V is above"), "{line}");
}

#[test]
fn a_density_ratio_without_a_ptat_voltage_is_refused() {
    let msg = refused_at("ptat_ratio_one.toml", "ptat_ratio", 15);
    assert!(msg.contains("no PTAT voltage") && msg.contains("above 1"), "{msg}");
    assert_eq!(accepted("ptat_ratio_just_above_one.toml").ptat_ratio, Some(1.001));
    let line = solve_refused("ptat_ratio_one.toml");
    assert!(line.contains("key `ptat_ratio`: 1 gives no PTAT voltage"), "{line}");
}

/// The loop's reach for a case, with the start the solver draws for it.
fn reach_of(name: &str) -> (spec::Spec, solver::Sizes, solver::Units, solver::Reach, ditsize::model::Tables) {
    let s = accepted(name);
    let units = solver::loop_units(&s).unwrap();
    let tab = solver::load_tables(&root().join("build/tables"), &s, &units).expect("build/tables (make tables)");
    let start = solver::sizes_of(&solver::with_start(&s, &tab, &units).unwrap(), &tab).unwrap();
    let reach = solver::reach(&tab, &units, &start, s.null_temp_c.unwrap()).unwrap();
    (s, start, units, reach, tab)
}

// the bounds of the reach of the 150 nA case, and its low end held against
// the solver's own solve at that current
#[test]
fn a_current_just_past_the_loops_reach_is_refused() {
    let (s, start, units, reach, tab) = reach_of("iref150n.toml");
    println!("reach of iref150n: {:.2} nA at {:.3} um to {:.2} nA at {:.3} um", reach.low.0 * 1e9, reach.low.1, reach.high.0 * 1e9, reach.high.1);
    assert!(reach.low.0 < 150e-9 && reach.high.0 > 150e-9, "{reach:?}");
    assert!(reach.low.1 <= spec::L_MAX_UM && reach.low.1 > reach.high.1, "{reach:?}");
    let at = |i: f64| {
        let mut t = s.clone();
        t.iref_na = i * 1e9;
        t
    };
    for (i, ok) in [(reach.low.0 * 1.001, true), (reach.low.0 * 0.999, false), (reach.high.0 * 0.999, true), (reach.high.0 * 1.001, false)] {
        match reach.hold(&at(i), &start, &units) {
            Ok(()) => assert!(ok, "{:.3} nA was accepted", i * 1e9),
            Err(e) => {
                assert!(!ok, "{:.3} nA was refused: {e:#}", i * 1e9);
                let msg = format!("{e:#}");
                assert!(msg.starts_with("tests/cases/iref150n.toml:18: key `iref_na`: "), "{msg}");
                assert!(msg.contains("give iref_na from") && msg.contains("unit.nr.w_um"), "{msg}");
            }
        }
    }

    // the solver levels Iref at the low end with the triode unit as long as the reach says
    let (sol, _) = solver::solve(&tab, &units, &start, reach.low.0, s.null_temp_c.unwrap(), solver::MAX_ITER).unwrap();
    let l = tab.units[&units.triode].1 / sol.scale;
    assert!((l / reach.low.1 - 1.0).abs() < 0.03, "the solve draws the triode unit {l:.3} um long at the low end, the reach {:.3} um", reach.low.1);

    // a start of no width finds no reach
    let bad = solver::Sizes { w7: f64::NAN, ..start };
    assert!(solver::reach(&tab, &units, &bad, 10.0).is_err());
}

#[test]
fn a_current_the_loop_cannot_reach_is_refused_before_anything_is_written() {
    let low = solve_refused("iref_1n.toml");
    assert!(low.contains("key `iref_na`: 1 nA is below the ") && low.contains("move the range lower"), "{low}");
    let high = solve_refused("iref_5000n.toml");
    assert!(high.contains("key `iref_na`: 5000 nA is above the ") && high.contains("move the range higher"), "{high}");
    for l in [&low, &high] {
        assert!(!l.contains("Sizes") && !l.contains(" { "), "a dump of an internal value: {l}");
        println!("{l}");
    }
}

// a message of the model names sizes in words, never as a dump
#[test]
fn the_model_names_sizes_in_words() {
    let (_, start, units, _, tab) = reach_of("iref150n.toml");
    let far = solver::Sizes { scale: 1e3, ..start };
    let e = solver::operating_point(&tab, &units, "tt", 27.0, &far).unwrap_err();
    let msg = format!("{e:#}");
    assert!(msg.contains("triode strength") && !msg.contains("Sizes {"), "{msg}");
}

// the tables hold a unit by its name: a spec's unit of that name at another size is refused
#[test]
fn a_unit_at_another_size_than_the_tabled_one_is_refused() {
    let s = accepted("unit_off_tables.toml");
    let units = solver::loop_units(&s).unwrap();
    let e = solver::load_tables(&root().join("build/tables"), &s, &units).expect_err("nu at 4 um wide was read from the tables");
    let msg = format!("{e:#}");
    let line = case("unit_off_tables.toml").1.lines().position(|l| l == "w_um = 4.0").unwrap() + 1;
    assert!(msg.starts_with(&format!("tests/cases/unit_off_tables.toml:{line}: key `unit.nu.w_um`: 4 um, but the tables")), "{msg}");
    let real = accepted("vdd_at_rating.toml");
    assert!(solver::load_tables(&root().join("build/tables"), &real, &solver::loop_units(&real).unwrap()).is_ok());
}
