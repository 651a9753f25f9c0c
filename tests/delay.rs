//! The delay stage: its spec against the topology, its netlists, the
//! capacitance table, the prediction check and its reader of the bench.
//! The cases in tests/cases/delay_*.toml are copies of specs/delay_stage.toml
//! with one change each.

use ditsize::circuit;
use ditsize::delay::capacitance::{self, CapTable};
use ditsize::delay::check::{self, Row};
use ditsize::delay::{self, topology};
use ditsize::netlist::Dialect;
use ditsize::spec;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn case(name: &str) -> (String, String) {
    let p = root().join("tests/cases").join(name);
    (format!("tests/cases/{name}"), std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display())))
}

fn refused_at(name: &str, key: &str, line: usize) -> String {
    let (file, src) = case(name);
    let msg = match circuit::parse_checked(&file, &src) {
        Ok(_) => panic!("{name} was accepted"),
        Err(e) => format!("{e:#}"),
    };
    let want = format!("{file}:{line}: key `{key}`");
    assert!(msg.contains(&want), "{name}: expected `{want}` in:\n{msg}");
    msg
}

fn sized(spec_path: &Path) -> spec::Spec {
    delay::load_sized(spec_path, Some(&root().join("tests/cases/delay_sizing.toml"))).expect("the test sizing draws the stage")
}

// SPEC AND TOPOLOGY

#[test]
fn the_delay_spec_parses_and_checks() {
    let s = circuit::load_checked(&root().join("specs/delay_stage.toml")).expect("specs/delay_stage.toml");
    let d = s.delay.as_ref().expect("a [delay] table");
    assert_eq!(s.ptat_ratio, None);
    assert!(d.stage_min >= 8 && d.tpd_ns > 0.0);
    assert!(topology::SOLVED.iter().all(|k| !s.sizing.contains_key(*k)));
}

#[test]
fn n_below_eight_is_refused_at_its_key() {
    let msg = refused_at("delay_stage_min_7.toml", "delay.stage_min", 41);
    assert!(msg.contains("R11"), "{msg}");
}

#[test]
fn a_delay_stage_with_a_ptat_ratio_is_refused() {
    refused_at("delay_with_ptat.toml", "ptat_ratio", 11);
}

#[test]
fn a_load_unit_of_the_wrong_flavour_is_refused() {
    refused_at("delay_load_flavour.toml", "delay.load_n", 44);
}

#[test]
fn a_bias_mirror_across_two_units_is_refused() {
    refused_at("delay_mirror_unit.toml", "fixed.MB4", 51);
}

#[test]
fn the_spec_may_not_draw_a_solver_device() {
    refused_at("delay_fixed_msn.toml", "fixed.MSN", 57);
}

#[test]
fn a_missing_inverter_device_is_refused() {
    let (file, src) = case("delay_missing_min.toml");
    let msg = format!("{:#}", circuit::parse_checked(&file, &src).expect_err("MIN missing"));
    assert!(msg.contains("key `fixed.MIN`: missing"), "{msg}");
}

#[test]
fn a_wire_share_of_one_is_refused() {
    refused_at("delay_wire_share_one.toml", "delay.wire_share", 43);
}

#[test]
fn a_spec_with_neither_ptat_ratio_nor_delay_is_refused() {
    let (_, src) = case("delay_fast.toml");
    let (head, tail) = src.split_once("[delay]").unwrap();
    let src = format!("{head}[fixed]{}", tail.split_once("[fixed]").unwrap().1);
    let msg = format!("{:#}", spec::parse("x.toml", &src).expect_err("refused"));
    assert!(msg.contains("missing field `ptat_ratio`") && msg.contains("no [delay] table"), "{msg}");
}

#[test]
fn a_sizing_that_starves_in_two_ratios_is_refused() {
    let mut s = spec::load(&root().join("specs/delay_stage.toml")).unwrap();
    let (_, text) = case("delay_sizing.toml");
    spec::apply_sizing(&mut s, "t.toml", &text.replace("MSP = { unit = \"dp\", m = 16", "MSP = { unit = \"dp\", m = 17")).unwrap();
    let msg = format!("{:#}", topology::check(&s).expect_err("two ratios"));
    assert!(msg.contains("sizing.MSP") && msg.contains("one ratio"), "{msg}");
    let mut s = spec::load(&root().join("specs/delay_stage.toml")).unwrap();
    spec::apply_sizing(&mut s, "t.toml", &text.replace("m = 16, s = 1 }\nMSP = { unit = \"dp\", m = 16", "m = 15, s = 1 }\nMSP = { unit = \"dp\", m = 15")).unwrap();
    let msg = format!("{:#}", topology::check(&s).expect_err("N = 15"));
    assert!(msg.contains("N = 15"), "{msg}");
}

// NETLIST

#[test]
fn the_netlist_holds_both_cells_with_their_ports_and_units() {
    let s = sized(&root().join("specs/delay_stage.toml"));
    let text = delay::netlist::render(&s, Dialect::Lvs, "* test");
    assert!(text.contains("\n.subckt delay_bias IBIAS VBN VBP VDD VSS\n"), "{text}");
    assert!(text.contains("\n.subckt delay_stage IN OUT VBN VBP VDD VSS\n"), "{text}");
    let count = |p: &str| text.lines().filter(|l| l.starts_with(p)).count();
    assert_eq!((count("XMSN_"), count("XMSP_"), count("XMCN_"), count("XMCP_")), (16, 16, 14, 6));
    assert!(text.contains("XMB1_1_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8"), "IBIAS is a PMOS diode (D1)");
    assert!(text.contains("XMCN_1_1 VSS OUT VSS VSS sky130_fd_pr__nfet_01v8"));
    assert!(text.contains("XMCP_1_1 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8"));
    let sim = delay::netlist::render(&s, Dialect::Ngspice, "* test");
    assert!(sim.contains(" ad=") && !text.contains(" ad="));
}

#[test]
fn the_cells_take_their_names_from_the_spec() {
    let s = sized(&root().join("tests/cases/delay_fast.toml"));
    let text = delay::netlist::render(&s, Dialect::Lvs, "* test");
    assert!(text.contains(".subckt delay_fast IN OUT") && text.contains(".subckt delay_fast_bias IBIAS"), "{text}");
    assert_eq!(topology::bias_cell("delay_stage"), "delay_bias");
}

// CAPACITANCE TABLE

fn cap_log(points: usize) -> String {
    let mut s = String::from("some ngspice banner\n");
    for t in capacitance::TEMPS {
        for k in 0..points {
            s += &format!("cap {t} {} u1 {:e} {:e}\n", k as f64 * 0.05, 1e-8, 3e-9);
        }
    }
    s
}

#[test]
fn a_capacitance_run_reads_whole_and_fails_short_or_garbled() {
    let units = vec!["u1".to_string()];
    let r = capacitance::parse_run(&cap_log(37), &units, "log").expect("a whole run");
    let c = r["u1"].cgg[1][20];
    assert!((c - 1e-8 / (2.0 * std::f64::consts::PI * 1e6)).abs() < 1e-21, "{c}");
    assert!(format!("{:#}", capacitance::parse_run(&cap_log(36), &units, "log").unwrap_err()).contains("no point at"));
    let garbled = cap_log(37).replace("cap 27 0.5 u1 1e-8", "cap 27 0.5 u1 x");
    assert!(capacitance::parse_run(&garbled, &units, "log").is_err());
    let negative = cap_log(37).replace("cap 27 0.5 u1 1e-8", "cap 27 0.5 u1 -1e-8");
    assert!(format!("{:#}", capacitance::parse_run(&negative, &units, "log").unwrap_err()).contains("not positive"));
    let other = cap_log(37).replace("cap 27 0.5 u1", "cap 27 0.5 u2");
    assert!(capacitance::parse_run(&other, &units, "log").is_err());
    let off_grid = cap_log(37).replace("cap 27 0.5 u1", "cap 27 0.52 u1");
    assert!(capacitance::parse_run(&off_grid, &units, "log").is_err());
}

#[test]
fn a_short_or_garbled_cap_csv_fails() {
    let mut good = String::from("# test\nunit,flavour,corner,temp_c,v,cgg_ff,cdd_ff\n");
    for t in capacitance::TEMPS {
        for k in 0..37 {
            good += &format!("u1,nfet,tt,{t},{:.2},1.5,0.3\n", k as f64 * 0.05);
        }
    }
    let tab = CapTable::parse(&good, "cap.csv").expect("whole");
    assert!((tab.cgg("u1", "tt", 0.0, 0.9).unwrap() - 1.5e-15).abs() < 1e-24);
    assert!(tab.cgg("u1", "ss", 27.0, 0.9).is_err());
    assert!(tab.cgg("u1", "tt", 90.0, 0.9).is_err());
    let short: String = good.lines().take(40).map(|l| format!("{l}\n")).collect();
    assert!(CapTable::parse(&short, "cap.csv").is_err());
    assert!(CapTable::parse(&good.replace("u1,nfet,tt,27,0.50,1.5", "u1,nfet,tt,27,0.50,nan"), "cap.csv").is_err());
    assert!(CapTable::parse(&good.replace("unit,flavour", "unit;flavour"), "cap.csv").is_err());
    assert!(CapTable::parse("", "cap.csv").is_err());
}

/// The hand figure: the load unit's C_gg in strong inversion against the
/// kit's oxide capacitance times its drawn gate area, within 20 %.
#[test]
fn c_gg_of_the_load_unit_meets_the_hand_figure() {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let params = std::fs::read_to_string(Path::new(&pdk).join("sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice")).expect("the kit's tt parameters");
    let line = params.lines().find(|l| l.contains("sw_tox_lv_corner")).expect("the 1.8 V devices' oxide thickness");
    let tox: f64 = line.split('{').nth(1).and_then(|x| x.split('+').next()).and_then(|x| x.trim().parse().ok()).expect("a thickness");
    let cox = 3.9 * 8.854e-12 / tox; // F/m²
    let s = spec::load(&root().join("specs/delay_stage.toml")).unwrap();
    let u = &s.units["dnc"];
    let hand = cox * u.w_um * u.l_um * 1e-12;
    let tab = CapTable::load(&root().join("build/tables")).expect("build/tables/cap.csv (make tables)");
    let table = tab.cgg("dnc", "tt", 27.0, 1.8).unwrap();
    println!("C_gg of dnc at 1.8 V, tt, 27 C: {:.3} fF in the table, {:.3} fF from the kit's tox ({tox:e} m)", table * 1e15, hand * 1e15);
    assert!((table / hand - 1.0).abs() <= 0.2, "{table:e} against {hand:e}");
}

// PREDICTION CHECK

fn row(corner: &str, t: f64, tpd: f64, skew: f64) -> Row {
    Row { corner: corner.into(), temp_c: t, tpd_ns: tpd, skew_pct: skew }
}

#[test]
fn the_prediction_holds_within_fifteen_percent_and_misses_just_past_it() {
    let sim = vec![row("tt", 27.0, 50.0, 3.0), row("ss", 27.0, 48.0, 5.0)];
    for (p, miss) in [(57.45, false), (57.55, true), (42.55, false), (42.45, true)] {
        let pred = vec![row("tt", 27.0, p, 2.0), row("ss", 27.0, 30.0, 1.0)];
        let (lines, misses) = check::hold(&pred, &sim).expect("complete");
        assert_eq!(lines.len(), 2);
        assert_eq!(!misses.is_empty(), miss, "{p}: {misses:?}");
    }
}

#[test]
fn the_prediction_check_fails_on_a_missing_or_bad_figure() {
    let sim = vec![row("tt", 27.0, 50.0, 3.0)];
    assert!(check::hold(&[row("ss", 27.0, 50.0, 1.0)], &sim).is_err(), "no tt at 27 C predicted");
    assert!(check::hold(&[row("tt", 27.0, 50.0, 1.0), row("ff", 85.0, 50.0, 1.0)], &sim).is_err(), "a point the bench lacks");
    assert!(check::hold(&[row("tt", 27.0, f64::NAN, 1.0)], &sim).is_err());
    assert!(check::hold(&[row("tt", 27.0, 50.0, 1.0)], &[row("tt", 27.0, 0.0, 1.0)]).is_err());
    assert!(check::hold(&[row("tt", 27.0, 50.0, -1.0)], &sim).is_err());
}

const SIM: &str = "\
delay tt temp=27.0: t2r=1e-07, tplh_ns=52.3, tphl_ns=53.4, tpd_ns=52.897, skew_pct=1.9593
delay ss temp=-40.0: tpd_ns=46.1, skew_pct=3.6
delay tt mismatch: tpd_ns=39.3..64.0(sigma 6.3), skew_pct=0.07..21.2(sigma 5.9)
row tpd_target, met on the schematic: 52.8967 ns (at least 45, at most 55) at tt
";

#[test]
fn the_bench_output_is_read_and_a_garbled_one_fails() {
    let rows = check::parse_sim(SIM, "sim.txt").expect("readable");
    assert_eq!(rows, vec![row("tt", 27.0, 52.897, 1.9593), row("ss", -40.0, 46.1, 3.6)]);
    for (bad, why) in [
        (SIM.replace("delay ss temp=-40.0:", "delay ss:"), "no temperature"),
        (SIM.replace("tpd_ns=46.1", "tpd_ns=x"), "tpd_ns is not a number"),
        (SIM.replace("tpd_ns=46.1, ", ""), "no tpd_ns"),
        (SIM.replace("ss temp=-40.0", "tt temp=27.0"), "a point twice"),
        ("row tpd_target, missed\n".to_string(), "no point"),
        (SIM.replace("delay ss temp=-40.0: ", "delay ss temp=-40.0 "), "not a point line"),
    ] {
        let msg = format!("{:#}", check::parse_sim(&bad, "sim.txt").expect_err(why));
        assert!(msg.contains(why), "{why}: {msg}");
    }
}

/// A sign-off run's delay folder: one run folder a point, the corner's own
/// folder and the mismatch samples passed over.
#[test]
fn a_runs_folder_is_read_and_a_garbled_one_fails() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("delay-runs");
    let fresh = || {
        let _ = std::fs::remove_dir_all(&dir);
        for (folder, tpd, skew) in [("tt_temp_27", 46.9612, 4.89), ("ss_temp_-40", 35.3587, 3.3), ("tt", 1.0, 1.0), ("tt_sample_3", 2.0, 2.0)] {
            std::fs::create_dir_all(dir.join(folder)).unwrap();
            std::fs::write(dir.join(folder).join("run.log"), format!("Note: a run\ntplh_ns = 1\ntpd_ns = {tpd}\nskew_pct = {skew}\n")).unwrap();
        }
    };
    fresh();
    assert_eq!(check::read_runs(&dir).unwrap(), vec![row("ss", -40.0, 35.3587, 3.3), row("tt", 27.0, 46.9612, 4.89)]);

    let garbled: [(&str, Box<dyn Fn()>); 4] = [
        ("not a run folder", Box::new(|| std::fs::create_dir_all(dir.join("tt-27")).unwrap())),
        ("the temperature is not a number", Box::new(|| std::fs::create_dir_all(dir.join("ff_temp_hot")).unwrap())),
        ("prints no skew_pct", Box::new(|| std::fs::write(dir.join("ss_temp_-40/run.log"), "tpd_ns = 35.3\n").unwrap())),
        ("cannot read the run's log", Box::new(|| std::fs::remove_file(dir.join("ss_temp_-40/run.log")).unwrap())),
    ];
    for (why, spoil) in garbled {
        fresh();
        spoil();
        let msg = format!("{:#}", check::read_runs(&dir).expect_err(why));
        assert!(msg.contains(why), "{why}: {msg}");
    }
    fresh();
    std::fs::remove_dir_all(dir.join("tt_temp_27")).unwrap();
    std::fs::remove_dir_all(dir.join("ss_temp_-40")).unwrap();
    assert!(format!("{:#}", check::read_runs(&dir).unwrap_err()).contains("no run of the delay bench"));
    assert!(format!("{:#}", check::read_runs(&dir.join("none")).unwrap_err()).contains("signoff run first"));
}

// MODEL

#[test]
fn the_skew_is_the_same_in_either_order() {
    use ditsize::delay::model::Delay;
    let (a, b) = (Delay { tplh: 40e-9, tphl: 50e-9 }, Delay { tplh: 50e-9, tphl: 40e-9 });
    assert!((a.skew_pct() - 100.0 / 4.5).abs() < 1e-9 && (b.skew_pct() - a.skew_pct()).abs() < 1e-12);
    assert!((a.tpd() - 45e-9).abs() < 1e-18);
}

/// The model on the tables that `make tables` builds: the stage starves at
/// N times the bias current, and one more load unit slows it.
#[test]
fn the_model_starves_at_n_times_the_bias_and_slows_with_its_load() {
    use ditsize::delay::model::{Chain, Drawing, Load};
    let s = sized(&root().join("specs/delay_stage.toml"));
    let mut tab = ditsize::model::Tables::load(&root().join("build/tables")).expect("build/tables (make tables)");
    let caps = CapTable::load(&root().join("build/tables")).expect("build/tables/cap.csv (make tables)");
    let d = Drawing::of(&s, 8).unwrap();
    delay::solve::load_units(&mut tab, &d).unwrap();
    let tt = Chain::new(&s, &tab, &caps, &d, "tt", 27.0).unwrap();
    let (i_n, i_p) = tt.starved();
    for i in [i_n, i_p] {
        assert!((i / 800e-9 - 1.0).abs() < 0.1, "starved at {i:e} A against 8 x 100 nA");
    }
    let load = Load { mcn: 14, mcp: 6, wire_f: 0.0 };
    let (a, b) = (tt.delay(&load).unwrap(), tt.delay(&Load { mcn: 15, ..load }).unwrap());
    assert!(b.tpd() > a.tpd() && a.tpd() > 10e-9 && a.tpd() < 200e-9, "{a:?} {b:?}");
}

#[test]
fn the_op_holds_within_fifty_millivolts_and_misses_just_past_it() {
    let sim = check::Op { vbn: 0.56, vbp: 0.83, trip: 1.02 };
    for (d, miss) in [(0.0499, false), (0.0501, true), (-0.0499, false), (-0.0501, true)] {
        let (lines, misses) = check::hold_op(&check::Op { trip: 1.02 + d, ..sim }, &sim);
        assert_eq!((lines.len(), misses.len() == 1), (3, miss), "{d}: {misses:?}");
        let (_, misses) = check::hold_op(&check::Op { vbn: 0.56 + d, ..sim }, &sim);
        assert_eq!(misses.len() == 1, miss, "{d}");
    }
    assert_eq!(check::hold_op(&check::Op { vbp: f64::NAN, ..sim }, &sim).1.len(), 1, "a NaN is a miss");
}

#[test]
fn the_op_log_is_read_and_a_missing_or_garbled_value_fails() {
    let log = "banner\nop vbn = 5.597e-01\nop vbp = 0.8273\nop trip = 1.0224\n";
    assert_eq!(check::parse_op(log).unwrap(), check::Op { vbn: 0.5597, vbp: 0.8273, trip: 1.0224 });
    assert!(check::parse_op(&log.replace("op trip = 1.0224\n", "")).is_err());
    assert!(check::parse_op(&log.replace("0.8273", "nan")).is_err());
    assert!(check::parse_op(&log.replace("0.8273", "x")).is_err());
}
