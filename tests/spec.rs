//! Parse tests of the spec file: the real spec parses, and each case file in
//! tests/cases/ (a copy of specs/iref100n.toml as it stood when the cases
//! were written, with one change) is refused with the key and the line of
//! the change, or, for the at-limit cases, accepted.

use ditsize::circuit;
use ditsize::spec::{self, Flavour};
use std::path::Path;

fn real_src() -> String {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/iref100n.toml");
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

fn case_src(case: &str) -> (String, String) {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(case);
    let src = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    (format!("tests/cases/{case}"), src)
}

/// Parses and checks (format and topology) a case that must be refused and
/// returns the error text.
fn refused(case: &str) -> String {
    let (file, src) = case_src(case);
    match circuit::parse_checked(&file, &src) {
        Ok(s) => panic!("{case} was accepted: {s:?}"),
        Err(e) => format!("{e:#}"),
    }
}

/// A case refused by ditsize's own checks: `FILE:LINE: key `KEY``.
fn refused_at(case: &str, key: &str, line: usize) -> String {
    let msg = refused(case);
    let want = format!("tests/cases/{case}:{line}: key `{key}`");
    assert!(msg.contains(&want), "{case}: expected `{want}` in:\n{msg}");
    msg
}

/// A case refused by the TOML reader (syntax, unknown or missing field, wrong
/// type): the message names the file, the key and the line.
fn refused_by_toml(case: &str, key: &str, line: usize) -> String {
    let msg = refused(case);
    assert!(msg.starts_with(&format!("tests/cases/{case}: ")), "{case}: file not named in:\n{msg}");
    assert!(msg.contains(&format!("line {line},")), "{case}: expected line {line} in:\n{msg}");
    assert!(msg.contains(key), "{case}: expected key `{key}` in:\n{msg}");
    msg
}

fn accepted(case: &str) -> spec::Spec {
    let (file, src) = case_src(case);
    circuit::parse_checked(&file, &src).unwrap_or_else(|e| panic!("{case} was refused: {e:#}"))
}

#[test]
fn real_spec_parses() {
    // the real spec's choices are being worked on: only what must hold for
    // any spec is asserted here; exact values are asserted on the case files
    let s = spec::parse("specs/iref100n.toml", &real_src()).expect("the real spec parses");
    assert_eq!(s.name, "iref100n");
    assert!(s.vdd_v > 0.0 && s.iref_na > 0.0);
    assert!(s.temp_min_c < s.temp_max_c);
    for u in s.units.values() {
        assert!(u.w_um >= 0.42 && u.l_um >= 0.15, "unit {} within the kit's limits", u.name);
    }
    // the spec draws every device but the solver's, and nothing else, all in [fixed]
    let mut names: Vec<&str> = s.sizing.keys().map(|k| k.as_str()).collect();
    let mut want: Vec<&str> = circuit::device_names().filter(|d| !circuit::SOLVER_DEVICES.contains(d)).collect();
    names.sort();
    want.sort();
    assert_eq!(names, want);
    assert!(s.table_of.values().all(|t| t == "fixed"));
    for (d, sz) in &s.sizing {
        assert!(s.units.contains_key(&sz.unit), "{d}: unit {}", sz.unit);
        assert!(sz.m >= 1 && sz.s >= 1, "{d}");
    }
    let sv = s.solver.as_ref().expect("[solver]");
    assert!(sv.ptat_if > 0.0 && s.units.contains_key(&sv.pair) && s.units.contains_key(&sv.bias));
    // branch B carries twice branch A's current (docs/iref100n-startup.md)
    assert_eq!(s.mirror_ratio(), 2.0);
    circuit::check_spec(&s).expect("a spec the solver completes");
    // as a complete drawing it lacks the solver's devices
    let e = circuit::check(&s).unwrap_err();
    assert!(format!("{e:#}").contains("missing"), "{e:#}");
}

#[test]
fn a_case_copy_parses_to_its_values() {
    // w_at_kit.toml is the spec as it stood when the cases were written, with
    // unit nt at W = 0.42 um
    let s = accepted("w_at_kit.toml");
    assert_eq!(s.vdd_v, 1.8);
    assert_eq!(s.iref_na, 100.0);
    assert_eq!((s.temp_min_c, s.temp_max_c), (-40.0, 85.0));
    assert_eq!(s.ptat_ratio, Some(8.0));
    assert_eq!(s.units.len(), 8);
    assert_eq!(s.units["ps"].flavour, Flavour::Pfet);
    assert_eq!((s.units["ps"].w_um, s.units["ps"].l_um), (0.42, 20.0));
    assert_eq!(s.units["nt"].flavour, Flavour::Nfet);
    assert_eq!((s.units["nt"].w_um, s.units["nt"].l_um), (0.42, 4.0));
    // s defaults to 1 when absent; given values are kept
    assert_eq!((s.sizing["MN4"].m, s.sizing["MN4"].s), (8, 1));
    assert_eq!((s.sizing["MN6a"].m, s.sizing["MN6a"].s), (1, 3));
    assert_eq!(s.sizing["MN6a"].unit, "nt");
    assert!((s.aspect("MN4") / s.aspect("MN3") - 8.0).abs() < 1e-12);
}

#[test]
fn load_reads_the_real_spec_and_refuses_a_missing_file() {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR"));
    spec::load(&dir.join("specs/iref100n.toml")).expect("load");
    let missing = dir.join("tests/cases/no_such_spec.toml");
    let e = spec::load(&missing).expect_err("a missing spec file must fail");
    assert!(format!("{e:#}").contains("no_such_spec.toml"), "{e:#}");
}

#[test]
fn garbled_toml() {
    // line 16 reads `w_um = = 2.0`
    refused_by_toml("garbled.toml", "w_um", 16);
}

#[test]
fn empty_file() {
    let msg = refused("empty.toml");
    assert!(msg.contains("missing field"), "{msg}");
}

#[test]
fn unknown_key_at_top_level() {
    refused_by_toml("unknown_top_key.toml", "vdd_mv", 9);
}

#[test]
fn unknown_key_in_a_unit_table() {
    refused_by_toml("unknown_unit_key.toml", "nf", 18);
}

#[test]
fn unknown_key_in_a_sizing_entry() {
    refused_by_toml("unknown_sizing_key.toml", "nf", 48);
}

#[test]
fn missing_top_level_key() {
    // No line holds a missing key; the TOML reader points at the document,
    // which starts on line 1.
    let msg = refused_by_toml("missing_vdd.toml", "vdd_v", 1);
    assert!(msg.contains("missing field `vdd_v`"), "{msg}");
}

#[test]
fn missing_key_in_a_unit_table() {
    // the TOML reader points at the table that lacks the key: [unit.pm], line 14
    let msg = refused_by_toml("missing_l_um.toml", "l_um", 14);
    assert!(msg.contains("missing field `l_um`"), "{msg}");
}

// A device missing from [sizing] is reported at the [sizing] table's line,
// where the TOML reader itself points for a key missing from a table.
#[test]
fn missing_device_in_sizing() {
    let msg = refused("missing_mn7.toml");
    assert!(msg.starts_with("tests/cases/missing_mn7.toml:"), "{msg}");
    assert!(msg.contains("key `sizing.MN7`"), "{msg}");
    assert!(msg.contains("missing"), "{msg}");
    refused_at("missing_mn7.toml", "sizing.MN7", 47);
}

#[test]
fn extra_device_in_sizing() {
    refused_at("extra_device.toml", "sizing.MN8", 73);
}

#[test]
fn zero_width() {
    refused_at("w_zero.toml", "unit.pm.w_um", 16);
}

#[test]
fn negative_width() {
    refused_at("w_negative.toml", "unit.pk.w_um", 20);
}

#[test]
fn nan_width() {
    refused_at("w_nan.toml", "unit.nm.w_um", 24);
}

#[test]
fn zero_parallel_count() {
    refused_at("m_zero.toml", "sizing.MN4.m", 57);
}

#[test]
fn zero_series_count() {
    refused_at("s_zero.toml", "sizing.MN6a.s", 64);
}

#[test]
fn fractional_count() {
    refused_by_toml("m_fraction.toml", "m = 2.5", 54);
}

#[test]
fn count_just_past_and_at_its_maximum() {
    refused_at("m_over_max.toml", "sizing.MS3.m", 67);
    assert_eq!(accepted("m_at_max.toml").sizing["MS3"].m, 10_000);
}

#[test]
fn width_just_below_the_kit_minimum() {
    let msg = refused_at("w_below_kit.toml", "unit.ps.w_um", 40);
    assert!(msg.contains("0.42"), "{msg}");
}

#[test]
fn width_at_the_kit_minimum_passes() {
    assert_eq!(accepted("w_at_kit.toml").units["nt"].w_um, 0.42);
}

#[test]
fn length_just_below_and_at_the_kit_minimum() {
    let msg = refused_at("l_below_kit.toml", "unit.pk.l_um", 21);
    assert!(msg.contains("0.15"), "{msg}");
    assert_eq!(accepted("l_at_kit.toml").units["pk"].l_um, 0.15);
}

#[test]
fn unknown_unit_reference() {
    let msg = refused_at("unknown_unit_ref.toml", "sizing.MS2.unit", 66);
    assert!(msg.contains("`nx`"), "{msg}");
}

#[test]
fn unknown_kit() {
    let msg = refused_at("nokit.toml", "kit", 7);
    assert!(msg.contains("nokit"), "{msg}");
}

#[test]
fn ptat_ratio_disagrees_with_the_sizing() {
    // the ratio changed, the sizing kept (S4/S3 = 8)
    let msg = refused_at("ptat_ratio_off.toml", "ptat_ratio", 11);
    assert!(msg.contains("8.0000"), "{msg}");
    // the sizing changed (MN4 m = 7), the ratio kept
    let msg = refused_at("ptat_sizing_off.toml", "ptat_ratio", 11);
    assert!(msg.contains("7.0000"), "{msg}");
    // the PMOS mirror doubled for branch B (MPB m = 4), MN4 kept at 8: K = 4
    let msg = refused_at("ptat_mirror_off.toml", "ptat_ratio", 14);
    assert!(msg.contains("= 4.0000") && msg.contains("mirror ratio 2.0000"), "{msg}");
}

#[test]
fn mirror_tops_must_follow_the_bottoms() {
    // MPB doubled (m = 4) and MPBC kept at m = 2: the mirror ratio is 2 at the
    // bottom and 1 at the top
    let msg = refused_at("mirror_top_off.toml", "sizing.MPBC", 58);
    assert!(msg.contains("1.0000") && msg.contains("2.0000"), "{msg}");
}

#[test]
fn ptat_ratio_just_past_and_within_the_tolerance() {
    // relative tolerance 1e-9: 8.00000001 is 1.25e-9 off, 8.000000001 is 1.25e-10 off
    refused_at("ptat_ratio_past_tol.toml", "ptat_ratio", 11);
    accepted("ptat_ratio_within_tol.toml");
}

#[test]
fn temperature_range_must_not_be_empty() {
    refused_at("temp_equal.toml", "temp_c.max", 10);
    refused_at("temp_min_nan.toml", "temp_c.min", 10);
}

// An infinite temperature is refused like any non-finite number.
#[test]
fn infinite_temperature_is_refused() {
    refused_at("temp_max_inf.toml", "temp_c.max", 10);
}

#[test]
fn bad_name() {
    refused_at("bad_name.toml", "name", 6);
}

#[test]
fn non_positive_supply_and_current() {
    refused_at("vdd_zero.toml", "vdd_v", 8);
    refused_at("iref_negative.toml", "iref_na", 9);
}

#[test]
fn unknown_flavour() {
    refused_by_toml("bad_flavour.toml", "nmos", 23);
}

#[test]
fn a_device_with_a_unit_of_the_other_flavour_fails_the_circuit_check() {
    // the spec alone is well formed (MPA on the nfet unit nm)...
    let (file, src) = case_src("wrong_flavour_unit.toml");
    let s = spec::parse(&file, &src).unwrap_or_else(|e| panic!("the case parses: {e:#}"));
    // ...but the topology refuses it
    let e = ditsize::circuit::check(&s).expect_err("MPA on an nfet unit must fail");
    assert!(format!("{e:#}").contains("sizing.MPA"), "{e:#}");
    // ...at MPA's line of the file, in the parser's own form
    refused_at("wrong_flavour_unit.toml", "sizing.MPA", 48);
}

// The parser reads the format only: a sizing that misses a device of the
// topology, names one it lacks or breaks one of its ratios parses; the
// topology's check refuses it.
#[test]
fn the_parser_knows_no_device_names() {
    for case in ["missing_mn7.toml", "extra_device.toml", "ptat_ratio_off.toml", "mirror_top_off.toml"] {
        let (file, src) = case_src(case);
        let s = spec::parse(&file, &src).unwrap_or_else(|e| panic!("{case} parses: {e:#}"));
        ditsize::circuit::check(&s).expect_err(case);
    }
}


// design-review R1: MN7 at the unit length of MN5/MN6 gives no threshold
// offset and no TC null; the spec parses but the circuit check refuses it.
#[test]
fn mn7_at_the_unit_length_of_mn5_is_refused() {
    let path = "tests/cases/mn7_same_length_as_mn5.toml";
    let src = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(path)).unwrap();
    let spec = ditsize::spec::parse(path, &src).expect("the case parses");
    let err = ditsize::circuit::check(&spec).expect_err("R1 must refuse it").to_string();
    assert!(err.contains("sizing.MN7") && err.contains("R1"), "{err}");
    refused_at("mn7_same_length_as_mn5.toml", "sizing.MN7", 59);
}

// A refused spec writes nothing: `ditsize netlist` on a garbled file leaves
// its build folder empty and exits non-zero, naming the file and line.
#[test]
fn a_refused_spec_writes_nothing() {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = std::env::temp_dir().join(format!("ditsize-refused-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    std::fs::create_dir_all(&build).unwrap();
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_ditsize"))
        .current_dir(root)
        .args(["--build", build.to_str().unwrap(), "netlist", "tests/cases/w_zero.toml"])
        .output()
        .expect("ditsize runs");
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "a refused spec must fail: {stderr}");
    assert!(stderr.contains("tests/cases/w_zero.toml:") && stderr.contains("key `unit."), "{stderr}");
    let left: Vec<_> = std::fs::read_dir(&build).unwrap().collect();
    assert!(left.is_empty(), "files written for a refused spec: {left:?}");
    std::fs::remove_dir_all(&build).unwrap();
}

const SOLVED: &str = "MN3 = { unit = \"nu\", m = 1, s = 2 }\nMN4 = { unit = \"nu\", m = 8, s = 1 }\nMNO = { unit = \"nu\", m = 1, s = 2 }\n";

#[test]
fn a_sizing_file_applies_over_the_spec_and_refuses_what_the_spec_fixes() {
    let mut s = accepted_real();
    let good = format!("# a sizing\n[unit.nr]\nl_um = 12.93\n\n[sizing]\nMN7 = {{ unit = \"n7\", m = 3, s = 11 }}\n{SOLVED}");
    ditsize::spec::apply_sizing(&mut s, "sizing.toml", &good).unwrap();
    assert_eq!(s.units["nr"].l_um, 12.93);
    assert_eq!((s.sizing["MN7"].m, s.sizing["MN7"].s), (3, 11));
    ditsize::circuit::check(&s).expect("a complete drawing");
    // a device the sizing does not draw is missing from the drawing
    let mut s = accepted_real();
    ditsize::spec::apply_sizing(&mut s, "sizing.toml", &format!("[sizing]\n{SOLVED}")).unwrap();
    let e = ditsize::circuit::check(&s).unwrap_err();
    assert!(format!("{e:#}").contains("sizing.MN7") && format!("{e:#}").contains("missing"), "{e:#}");
    // a device the block lacks is refused by the topology, naming the sizing file
    let mut s = accepted_real();
    let extra = format!("[sizing]\nMN7 = {{ unit = \"n7\", m = 1, s = 4 }}\nMN9 = {{ unit = \"n7\", m = 1, s = 1 }}\n{SOLVED}");
    ditsize::spec::apply_sizing(&mut s, "sizing.toml", &extra).unwrap();
    let e = ditsize::circuit::check(&s).unwrap_err();
    assert!(format!("{e:#}").starts_with("sizing.toml: key `sizing.MN9`"), "{e:#}");
    for (bad, what) in [
        ("[unit.nx]\nl_um = 1.0\n", "unit `nx`"),
        ("[sizing]\nMPA = { unit = \"pu\", m = 3, s = 4 }\n", "fixed by the spec"),
        ("[sizing]\nMN7 = { unit = \"zz\", m = 1, s = 1 }\n", "no unit `zz`"),
        ("[sizing]\nMN7 = { unit = \"n7\", m = 0, s = 1 }\n", "whole numbers"),
        ("[unit.nr]\nl_um = -1.0\n", "positive"),
        ("[unit.nr]\nl_um = nan\n", "positive"),
        ("[unit.nr]\nwidth = 1.0\n", "width"),
        ("[sizing\n", "sizing.toml"),
    ] {
        let mut s = accepted_real();
        let e = ditsize::spec::apply_sizing(&mut s, "sizing.toml", bad).unwrap_err();
        assert!(format!("{e:#}").contains(what), "{bad:?}: {e:#}");
    }
}

fn accepted_real() -> ditsize::spec::Spec {
    ditsize::circuit::load_checked(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/iref100n.toml")).unwrap()
}

// The spec that the solver completes: [fixed] may not draw the solver's
// devices and must draw every other one; [solver] names units that exist
// and a positive inversion level; MN7's unit is at another length than the
// triode units (design-review R1).
#[test]
fn a_spec_for_the_solver_is_refused_where_it_draws_too_much_or_too_little() {
    let msg = refused_at("fixed_draws_mn7.toml", "fixed.MN7", 83);
    assert!(msg.contains("drawn by the solver"), "{msg}");
    let msg = refused_at("fixed_missing_ms3.toml", "fixed.MS3", 61);
    assert!(msg.contains("missing"), "{msg}");
    // without [solver] the file is a drawing, and the solver's devices are missing from it
    let msg = refused("solver_missing.toml");
    assert!(msg.contains("key `sizing.MN3`") && msg.contains("missing"), "{msg}");
    refused_at("solver_if_zero.toml", "solver.ptat_if", 59);
    refused_at("solver_pair_units_zero.toml", "solver.pair_units", 60);
    let msg = refused_at("solver_pair_unknown.toml", "solver.pair", 57);
    assert!(msg.contains("`nx`"), "{msg}");
    let msg = refused_at("solver_bias_at_triode_length.toml", "solver.bias", 58);
    assert!(msg.contains("R1"), "{msg}");
    refused_at("fixed_and_sizing.toml", "sizing.MS3", 85);
}

#[test]
fn the_netlister_refuses_the_spec_without_a_sizing() {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = std::env::temp_dir().join(format!("ditsize-nosizing-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_ditsize"))
        .current_dir(root)
        .args(["--build", build.to_str().unwrap(), "netlist", "specs/iref100n.toml"])
        .output()
        .expect("ditsize runs");
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "{stderr}");
    assert!(stderr.contains("--sizing") && stderr.contains("MN7"), "{stderr}");
    assert!(!build.exists() || std::fs::read_dir(&build).unwrap().next().is_none(), "files written without a sizing");
    let _ = std::fs::remove_dir_all(&build);
}

// The kit's combined models are binned up to L = 20.2 um: a unit above 20 um
// is refused, at 20 um (the spec's ps) accepted; a sizing file may not take
// a unit past it either.
#[test]
fn length_just_above_and_at_the_kit_maximum() {
    let msg = refused_at("l_above_kit.toml", "unit.ps.l_um", 54);
    assert!(msg.contains("20"), "{msg}");
    assert_eq!(accepted_real().units["ps"].l_um, 20.0);
    let mut s = accepted_real();
    let e = ditsize::spec::apply_sizing(&mut s, "sizing.toml", "[unit.nr]\nl_um = 20.05\n").unwrap_err();
    assert!(format!("{e:#}").contains("above the kit"), "{e:#}");
    ditsize::spec::apply_sizing(&mut s, "sizing.toml", "[unit.nr]\nl_um = 20.0\n").unwrap();
}
