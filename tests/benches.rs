//! The glitch bench (benches/glitch.sp) run by ngspice on stand-ins for the
//! block whose Iref is known in closed form (tests/cases/glitch_stub_*.sp).

use std::path::{Path, PathBuf};
use std::process::Command;

struct Run {
    ok: bool,
    log: String,
}

impl Run {
    fn figure(&self, name: &str) -> f64 {
        let prefix = format!("{name} = ");
        let line = self
            .log
            .lines()
            .find(|l| l.starts_with(&prefix))
            .unwrap_or_else(|| panic!("no `{name}` in the log:\n{}", self.log));
        line[prefix.len()..].trim().parse().unwrap_or_else(|_| panic!("`{line}` is not a number"))
    }
}

/// The bench with its title line replaced by the stand-in, as signoff puts
/// its header and cells ahead of the deck; one ngspice run in its own folder.
fn run_bench(stub: &str) -> Run {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let bench = std::fs::read_to_string(root.join("benches/glitch.sp")).expect("benches/glitch.sp");
    let cells = std::fs::read_to_string(root.join("tests/cases").join(stub)).expect("stub case");
    let (_, body) = bench.split_once('\n').expect("a deck with a title line");
    let deck = format!("{cells}{body}");

    let dir: PathBuf = std::env::temp_dir().join(format!("ditsize-glitch-{}-{}", std::process::id(), stub));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(root.join("tables/spiceinit"), dir.join(".spiceinit")).unwrap();
    std::fs::write(dir.join("run.sp"), deck).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&dir)
        .output()
        .expect("ngspice must be on the PATH: the bench test cannot run without it");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::remove_dir_all(&dir).ok();
    Run { ok: out.status.success(), log }
}

fn assert_near(got: f64, want: f64, tol: f64, what: &str) {
    assert!((got - want).abs() <= tol, "{what}: {got}, expected {want} within {tol}");
}

// CLOSED-FORM SETTLING

#[test]
fn the_last_exit_of_a_decay_counts_from_the_ramp() {
    let r = run_bench("glitch_stub_decay.sp");
    assert!(r.ok, "{}", r.log);
    // 10 us from 1.02 ms to the start of the decay, then 20 us * ln 4; sampled every 0.5 us at most
    assert_near(r.figure("tsettle_us"), 10.0 + 20.0 * 4f64.ln() - 0.25, 0.3, "tsettle_us");
    assert_near(r.figure("iend_na"), 100.0, 1e-3, "iend_na");
    assert_near(r.figure("vn_ramp_mv"), 0.0, 1e-3, "vn_ramp_mv");
}

#[test]
fn of_two_exits_the_later_counts() {
    let r = run_bench("glitch_stub_late_bump.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("tsettle_us"), 190.0, 0.6, "tsettle_us");
}

#[test]
fn just_inside_the_band_reads_zero_and_just_outside_does_not() {
    let inside = run_bench("glitch_stub_4pct.sp");
    assert!(inside.ok, "{}", inside.log);
    assert_eq!(inside.figure("tsettle_us"), 0.0);
    let outside = run_bench("glitch_stub_6pct.sp");
    assert!(outside.ok, "{}", outside.log);
    assert_near(outside.figure("tsettle_us"), 10.0 + 20.0 * 1.2f64.ln() - 0.25, 0.3, "tsettle_us");
}

// A DEAD CORE AND A FAILED MEASURE

#[test]
fn a_dead_core_is_printed_not_voided() {
    let r = run_bench("glitch_stub_dead.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("iend_na"), 0.002, 1e-4, "iend_na");
}

#[test]
fn a_missing_node_voids_the_run() {
    let r = run_bench("glitch_stub_no_vn.sp");
    assert!(!r.ok, "the run passed without VN:\n{}", r.log);
    assert!(!r.log.lines().any(|l| l.starts_with("tsettle_us = ")), "a figure was printed:\n{}", r.log);
}
