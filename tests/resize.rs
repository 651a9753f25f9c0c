//! The delay stage's second sizing pass: the wiring read from an extracted
//! netlist, the report of the passes, `ditsize resize` on the built tables,
//! and the model's delay against its wiring.

use ditsize::delay::model::{Chain, Load};
use ditsize::delay::resize::{self, Pass};
use ditsize::delay::wiring::{self, StageWiring, COUPLING_WEIGHT};
use ditsize::delay::{self, capacitance::CapTable};
use ditsize::spec;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

const EXTRACTED: &str = "tests/cases/delay_stage_extracted.spice";
const SIM: &str = "tests/cases/delay_sim_tt.txt";

fn extracted() -> String {
    std::fs::read_to_string(root().join(EXTRACTED)).expect("the test extraction")
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-24
}

// WIRING

#[test]
fn each_net_sums_its_capacitors_and_the_whole_counts_their_coupling_once() {
    let w = wiring::wiring(&extracted(), EXTRACTED, "delay_stage", &["OUT", "IN"]).unwrap();
    assert_eq!((w.nets[0].0.as_str(), w.nets[1].0.as_str()), ("OUT", "IN"));
    assert!(close(w.nets[0].1, 2.5e-15), "OUT {:e}", w.nets[0].1);
    assert!(close(w.nets[1].1, 1.0e-15), "IN {:e}", w.nets[1].1);
    assert!(close(w.shared, 0.25e-15) && close(w.total, 3.25e-15), "{w:?}");

    let r = wiring::wiring(&extracted(), EXTRACTED, "delay_stage", &["IN", "OUT"]).unwrap();
    assert!(close(r.nets[0].1, 1.0e-15) && close(r.nets[1].1, 2.5e-15) && close(r.total, w.total), "{r:?}");

    let alone = wiring::wiring(&extracted(), EXTRACTED, "delay_stage", &["OUT"]).unwrap();
    assert!(close(alone.total, 2.5e-15) && close(alone.shared, 0.0), "{alone:?}");
}

#[test]
fn a_chain_node_carries_both_nets_and_the_weighted_coupling() {
    let s = wiring::stage(&extracted(), EXTRACTED, "delay_stage").unwrap();
    assert!(close(s.out_f, 2.25e-15) && close(s.in_f, 0.75e-15) && close(s.coupling_f, 0.25e-15), "{s:?}");
    assert!(close(s.sn_f, 1.6e-15) && close(s.sp_f, 2.4e-15), "{s:?}");
    assert!(close(s.wire_f(), 3.0e-15 + COUPLING_WEIGHT * 0.25e-15), "{:e}", s.wire_f());
    assert_eq!(s.describe(), "OUT 2.25 fF + IN 0.75 fF + 3 x 0.25 fF OUT-IN = 3.75 fF of wiring a node, sn 1.60 fF, sp 2.40 fF");
    let swapped = StageWiring { out_f: s.in_f, in_f: s.out_f, ..s };
    assert!(close(swapped.wire_f(), s.wire_f()));
}

#[test]
fn names_match_in_any_case_and_other_cells_are_passed_over() {
    let lower = extracted().replace("Cw4 OUT VDD", "Cw4 out vdd").replace(".subckt delay_stage", ".SUBCKT Delay_Stage");
    let w = wiring::stage(&lower, "lower", "delay_stage").unwrap();
    assert!(close(w.out_f, 2.25e-15), "{w:?}");
    let other = format!(".subckt delay_bias IBIAS VBN VBP VDD VSS\nC0 OUT VSS 9f\n.ends\n{}", extracted());
    assert_eq!(wiring::stage(&other, "other", "delay_stage").unwrap(), wiring::stage(&extracted(), "one", "delay_stage").unwrap());
}

#[test]
fn a_missing_cell_net_or_capacitance_or_a_garbled_capacitor_fails() {
    let text = extracted();
    for (bad, cell, why) in [
        (text.clone(), "delay_fast", "no .subckt delay_fast"),
        (text.replace(".ends delay_stage\n", ""), "delay_stage", "has no .ends"),
        (format!("{text}{text}"), "delay_stage", "a second time"),
        (text.replace("Cw2 IN VSS 4.5e-16", "Cw2 IN VSS 4.5x"), "delay_stage", "not a capacitor"),
        (text.replace("Cw2 IN VSS 4.5e-16", "Cw2 IN VSS"), "delay_stage", "not a capacitor"),
        (text.replace("Cw2 IN VSS 4.5e-16", "Cw2 IN VSS 4.5e-16 m=2"), "delay_stage", "not a capacitor"),
        (text.replace("Cw2 IN VSS 4.5e-16", "Cw2 IN VSS -4.5e-16"), "delay_stage", "not a capacitor"),
        (text.replace("Cw0 IN OUT 2.5e-16\nCw1 IN VDD 3e-16\nCw2 IN VSS 4.5e-16\n", ""), "delay_stage", "net IN of .subckt delay_stage has no wiring capacitance"),
        (text.replace("Cw6 VBN VSS 5e-16", "Rw0 OUT OUT_1 12.5"), "delay_stage", "net OUT carries the resistor Rw0"),
        (text.replace(" sp ", " a_12_40# "), "delay_stage", "net sp is not in .subckt delay_stage"),
        (text.replace("Cw7 VSS sn 1.5e-15\n", "").replace("Cw9 sn sp 1e-16\n", ""), "delay_stage", "net sn of .subckt delay_stage has no wiring capacitance"),
    ] {
        let msg = format!("{:#}", wiring::stage(&bad, "x.spice", cell).expect_err(why));
        assert!(msg.contains(why), "{why}: {msg}");
    }
    let msg = format!("{:#}", wiring::wiring(&text, "x.spice", "delay_stage", &["OUT", "NX"]).unwrap_err());
    assert!(msg.contains("net NX is not in .subckt delay_stage"), "{msg}");
    let msg = format!("{:#}", wiring::load(Path::new("tests/cases/no_such.spice"), "delay_stage").unwrap_err());
    assert!(msg.contains("cannot read the extracted netlist"), "{msg}");
}

// REPORT

fn sized() -> spec::Spec {
    delay::load_sized(&root().join("specs/delay_stage.toml"), Some(&root().join("tests/cases/delay_sizing.toml"))).expect("the test sizing draws the stage")
}

fn pass(mcn: u32) -> Pass {
    let w = StageWiring { out_f: 2.25e-15, in_f: 0.75e-15, coupling_f: 0.25e-15, sn_f: 1.6e-15, sp_f: 2.4e-15 };
    Pass {
        wiring: w,
        before: Load { mcn: 14, mcp: 6, wire_f: w.wire_f() },
        after: Load { mcn, mcp: 6, wire_f: w.wire_f() },
        bench: 59.51e-9,
        tpd_before: 54.1e-9,
        tpd_after: 43.0e-9,
    }
}

#[test]
fn the_report_gains_one_row_a_pass_and_refuses_a_foreign_file() {
    let s = sized();
    let first = resize::report(&s, None, "a.spice", &pass(12)).unwrap();
    assert!(first.starts_with("<!-- generated by `ditsize resize`"), "{first}");
    assert!(first.ends_with("\n| 1 | a.spice | 2.25 | 0.75 | 0.25 | 3.75 | 1.60 | 2.40 | 14 x dnc + 6 x dpc | 59.51 | 54.10 | 12 x dnc + 6 x dpc | 47.30 |\n"), "{first}");
    assert_eq!(resize::report(&s, Some(""), "a.spice", &pass(12)).unwrap(), first);
    let second = resize::report(&s, Some(&first), "b.spice", &pass(12)).unwrap();
    assert!(second.starts_with(&first) && second[first.len()..].starts_with("| 2 | b.spice |"), "{second}");
    assert!(resize::report(&s, Some("# notes\n"), "a.spice", &pass(12)).is_err());
    let skipped = second.replace("| 2 | b.spice", "| 3 | b.spice");
    assert!(format!("{:#}", resize::report(&s, Some(&skipped), "c.spice", &pass(12)).unwrap_err()).contains("not pass 2"));
}

#[test]
fn the_line_names_the_wiring_both_loads_and_both_delays() {
    let s = sized();
    assert_eq!(
        resize::line(&s, &pass(12)),
        "resize: OUT 2.25 fF + IN 0.75 fF + 3 x 0.25 fF OUT-IN = 3.75 fF of wiring a node, sn 1.60 fF, sp 2.40 fF; running line 59.51 ns against the model's 54.10 ns at tt, 27 C (x 1.100); load 14 x dnc + 6 x dpc -> 12 x dnc + 6 x dpc; tpd 47.30 ns expected on the running line"
    );
    assert!(resize::line(&s, &pass(14)).contains("-> 14 x dnc + 6 x dpc (unchanged);"));
    assert!((pass(12).scale() - 1.1).abs() < 1e-12 && (pass(12).expected() - 47.3e-9).abs() < 1e-18);
    let devices = resize::devices(&s, &pass(12)).unwrap();
    let drawn: Vec<(&str, u32, &str)> = devices.iter().map(|(d, z)| (*d, z.m, z.unit.as_str())).collect();
    assert_eq!(drawn, vec![("MSN", 16, "dn"), ("MSP", 16, "dp"), ("MCN", 12, "dnc"), ("MCP", 6, "dpc")]);
}

// ON THE BUILT TABLES

fn tables() -> (ditsize::model::Tables, CapTable) {
    let dir = root().join("build/tables");
    (ditsize::model::Tables::load(&dir).expect("build/tables (make tables)"), CapTable::load(&dir).expect("build/tables/cap.csv (make tables)"))
}

/// The hand figure: added wiring ΔC on every node delays each edge by
/// ΔC·(VDD/2)/I at the starved current I = N × 100 nA. The model's slope at
/// tt, 27 °C over 4 fF must lie within 20 % of it.
#[test]
fn the_delay_moves_with_the_wiring_as_the_starved_current_charges_it() {
    let s = sized();
    let (mut tab, caps) = tables();
    let d = resize::drawing(&s).unwrap();
    delay::solve::load_units(&mut tab, &d).unwrap();
    let tt = Chain::new(&s, &tab, &caps, &d, "tt", 27.0).unwrap();
    let load = Load { mcn: 14, mcp: 6, wire_f: 0.0 };
    let extra = 4e-15;
    let (bare, wired) = (tt.delay(&load).unwrap(), tt.delay(&Load { wire_f: extra, ..load }).unwrap());
    let model = (wired.tpd() - bare.tpd()) / extra;
    let n = delay::topology::ratio(&s);
    let hand = 0.5 * s.vdd_v / (n * s.iref_na * 1e-9);
    println!("d(tpd)/d(wire_f) at tt, 27 C, N = {n}: {:.3} ns/fF in the model ({:.2} -> {:.2} ns for 4 fF), {:.3} ns/fF from dC (VDD/2) / I", model * 1e-6, bare.tpd() * 1e9, wired.tpd() * 1e9, hand * 1e-6);
    assert!((model / hand - 1.0).abs() <= 0.2, "{model:e} against {hand:e} s/F");
}

/// `ditsize resize` on the test extraction: N kept, the load refitted within
/// the solver's tolerance, the same outputs from the same inputs.
#[test]
fn resize_refits_the_load_and_repeats_byte_for_byte() {
    let tables = root().join("build/tables");
    assert!(tables.join("cap.csv").is_file(), "{} is missing (make tables)", tables.join("cap.csv").display());
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("resize");
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    std::os::unix::fs::symlink(&tables, dir.join("tables")).unwrap();
    let run = |out: &str| {
        let o = Command::new(env!("CARGO_BIN_EXE_ditsize"))
            .current_dir(root())
            .arg("--build")
            .arg(&dir)
            .args(["resize", "specs/delay_stage.toml", "--sizing", "tests/cases/delay_sizing.toml", "--extracted", EXTRACTED, "--sim", SIM, "--out"])
            .arg(dir.join(out))
            .arg("--report")
            .arg(dir.join("passes.md"))
            .output()
            .unwrap();
        let text = String::from_utf8_lossy(&o.stdout).to_string();
        assert!(o.status.success(), "ditsize resize failed:\n{text}{}", String::from_utf8_lossy(&o.stderr));
        (text, std::fs::read_to_string(dir.join(out)).unwrap())
    };
    let (line, next) = run("next.toml");
    println!("{line}{next}");
    assert!(line.starts_with("resize: OUT 2.25 fF + IN 0.75 fF + 3 x 0.25 fF OUT-IN = 3.75 fF of wiring a node, sn 1.60 fF, sp 2.40 fF; running line 61.20 ns against the model's "), "{line}");
    assert!(next.starts_with("# generated by `ditsize resize specs/delay_stage.toml --sizing tests/cases/delay_sizing.toml --extracted "), "{next}");
    assert!(next.contains("\n[sizing]\nMSN = { unit = \"dn\", m = 16, s = 1 }\nMSP = { unit = \"dp\", m = 16, s = 1 }\nMCN = { unit = \"dnc\", m = "), "{next}");
    let expected: f64 = line.split("; tpd ").last().unwrap().split(" ns").next().unwrap().parse().unwrap();
    let aim = spec::load(&root().join("specs/delay_stage.toml")).unwrap().delay.unwrap().tpd_ns;
    assert!((expected / aim - 1.0).abs() <= resize::PASS_TOL, "{line}");

    // the refitted drawing is a complete one, and a second run writes the same bytes
    let mut s = spec::load(&root().join("specs/delay_stage.toml")).unwrap();
    spec::apply_sizing(&mut s, "next.toml", &next).unwrap();
    delay::topology::check(&s).unwrap();
    let (again, next_again) = run("next.toml");
    assert_eq!((again, next_again), (line, next));
    let report = std::fs::read_to_string(dir.join("passes.md")).unwrap();
    let rows: Vec<&str> = report.lines().filter(|l| l.starts_with("| 1 |") || l.starts_with("| 2 |")).collect();
    assert_eq!(rows.len(), 2, "{report}");
    assert_eq!(rows[0].split_once(" | ").unwrap().1, rows[1].split_once(" | ").unwrap().1);
}

/// The load holds while the running line lies within `PASS_TOL` of the aim,
/// on either side, and is refitted just past it; the refit lands on the aim
/// on the model scaled by the bench, whichever side the bench missed on.
#[test]
fn the_load_holds_within_the_pass_tolerance_and_is_refitted_past_it() {
    let s = sized();
    let (mut tab, caps) = tables();
    let w = wiring::stage(&extracted(), EXTRACTED, "delay_stage").unwrap();
    let aim = s.delay.as_ref().unwrap().tpd_ns * 1e-9;
    let tol = resize::PASS_TOL;
    for k in [1.0 + 0.99 * tol, 1.0 - 0.99 * tol] {
        let p = resize::resize(&s, &mut tab, &caps, w, aim * k, 3).unwrap();
        assert!(!p.changed(), "running line at {k} x the aim: {p:?}");
    }
    for k in [1.0 + 1.01 * tol, 1.0 - 1.01 * tol] {
        let p = resize::resize(&s, &mut tab, &caps, w, aim * k, 3).unwrap();
        assert!(p.changed(), "running line at {k} x the aim: {p:?}");
        assert!((p.expected() / aim - 1.0).abs() <= tol, "running line at {k} x the aim: expected {:e} s", p.expected());
        assert!(if k > 1.0 { p.tpd_after < p.tpd_before } else { p.tpd_after > p.tpd_before }, "a slow line takes load off and a fast one adds it: {k}: {p:?}");
    }
    for bad in [0.0, -aim, f64::NAN, f64::INFINITY] {
        assert!(resize::resize(&s, &mut tab, &caps, w, bad, 3).is_err(), "{bad}");
    }
}

#[test]
fn a_pass_reads_the_bench_at_tt_27_c_alone() {
    use delay::check::{parse_sim, tt_nominal};
    let one = "delay tt temp=27: tpd_ns=54.2, skew_pct=3.1\n";
    assert_eq!(tt_nominal(&parse_sim(one, "a").unwrap(), "a").unwrap().tpd_ns, 54.2);
    let other = "delay ff temp=27: tpd_ns=54.2, skew_pct=3.1\n";
    assert!(format!("{:#}", tt_nominal(&parse_sim(other, "a").unwrap(), "a").unwrap_err()).contains("not at tt, 27 C"));
    let hot = "delay tt temp=85: tpd_ns=54.2, skew_pct=3.1\n";
    assert!(tt_nominal(&parse_sim(hot, "a").unwrap(), "a").is_err());
    for two in [format!("{one}{hot}"), format!("{hot}{one}")] {
        assert!(format!("{:#}", tt_nominal(&parse_sim(&two, "a").unwrap(), "a").unwrap_err()).contains("2 points"), "{two}");
    }
    assert!(parse_sim("delay tt temp=27: tpd_ns=fast, skew_pct=3.1\n", "a").is_err());
}

/// Of the loads near the target, the passes draw the one whose delay spreads
/// least over the chains, the solver the one of least worst skew; each is
/// the least of every load within the tolerance, which the test lists itself.
#[test]
fn the_fit_takes_the_least_spread_or_the_least_skew_of_the_loads_near_the_target() {
    use delay::solve::{fit_load, Rank};
    let s = sized();
    let (mut tab, caps) = tables();
    let d = resize::drawing(&s).unwrap();
    delay::solve::load_units(&mut tab, &d).unwrap();
    let pts = [("tt".to_string(), 27.0), ("ss".to_string(), -40.0), ("ff".to_string(), 85.0)];
    let all = delay::model::chains(&s, &tab, &caps, &d, &pts, 3).unwrap();
    let (target, tol, wire_f) = (45e-9, 0.01, 0.0);
    let spread = |l: &Load| {
        let t: Vec<f64> = all.iter().map(|c| c.delay(l).unwrap().tpd()).collect();
        t.iter().cloned().fold(0.0, f64::max) / t.iter().cloned().fold(f64::INFINITY, f64::min)
    };
    let skew = |l: &Load| all.iter().map(|c| c.delay(l).unwrap().skew_pct()).fold(0.0, f64::max);
    let mut near = Vec::new();
    for mcp in 1..=12 {
        for mcn in 1..=30 {
            let l = Load { mcn, mcp, wire_f };
            if (all[0].delay(&l).unwrap().tpd() / target - 1.0).abs() <= tol {
                near.push(l);
            }
        }
    }
    assert!(near.len() >= 2, "too few loads near the target to choose among: {near:?}");
    let by_spread = fit_load(&all, target, wire_f, tol, Rank::Spread).unwrap().unwrap();
    let by_skew = fit_load(&all, target, wire_f, tol, Rank::Skew).unwrap().unwrap();
    println!("{} loads within 1 % of 45 ns; least spread {by_spread:?} ({:.4}), least skew {by_skew:?} ({:.2} %)", near.len(), spread(&by_spread), skew(&by_skew));
    for l in &near {
        assert!(spread(&by_spread) <= spread(l) + 1e-9, "{l:?} spreads less than {by_spread:?}");
        assert!(skew(&by_skew) <= skew(l) + 1e-9, "{l:?} skews less than {by_skew:?}");
    }
    assert!(fit_load(&all, 1e-12, wire_f, tol, Rank::Spread).unwrap().is_none(), "no load is that fast");
}
