//! The delay bench (benches/delay.sp) and the joined bench (benches/joined.sp)
//! run by ngspice on stand-ins for delay_stage whose delays are known in closed
//! form and whose edges are as slow as the real stage's (tests/cases/delay_stub_*.sp).

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

// The bench reads each edge from a `meas` vector, which ngspice keeps to 7
// digits: at 13 to 15 us an edge time is good to 5 ps, a delay to 10 ps. Under
// the bench's own settings the stand-ins come out within 1 ps of their figure.
const DELAY_NS: f64 = 0.015;

// The solver's points overshoot a rail by about reltol times VDD (1.8 mV; 0.8
// mV seen), so a level the bench reports is good to 2 mV.
const LEVEL_V: f64 = 0.002;

static RUNS: AtomicUsize = AtomicUsize::new(0);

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

    fn fails_with(&self, message: &str) {
        assert!(!self.ok, "the run passed:\n{}", self.log);
        assert!(self.log.lines().any(|l| l.trim() == message), "no `{message}` in the log:\n{}", self.log);
        assert!(!self.log.lines().any(|l| l.starts_with("tpd_ns = ")), "a figure was printed:\n{}", self.log);
    }

    /// The level a voiding message reports between `before` and `after`.
    fn fails_with_level(&self, before: &str, after: &str) -> f64 {
        assert!(!self.ok, "the run passed:\n{}", self.log);
        assert!(!self.log.lines().any(|l| l.starts_with("tpd_ns = ")), "a figure was printed:\n{}", self.log);
        let line = self
            .log
            .lines()
            .map(str::trim)
            .find(|l| l.starts_with(before) && l.ends_with(after))
            .unwrap_or_else(|| panic!("no `{before} ... {after}` in the log:\n{}", self.log));
        let level = &line[before.len()..line.len() - after.len()];
        level.trim().parse().unwrap_or_else(|_| panic!("`{line}` has no level"))
    }
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The bench with its title line replaced by the stand-ins, as signoff puts
/// its header and cells ahead of the deck, after one edit of its text if any;
/// one ngspice run in its own folder.
fn run_bench(bench: &str, stubs: &[&str], edit: Option<(&str, &str)>) -> Run {
    let deck = std::fs::read_to_string(root().join("benches").join(bench)).expect("the bench");
    let (_, body) = deck.split_once('\n').expect("a deck with a title line");
    let mut body = body.to_string();
    if let Some((from, to)) = edit {
        assert_eq!(body.matches(from).count(), 1, "`{from}` is not once in {bench}");
        body = body.replace(from, to);
    }
    let mut cells = String::new();
    for stub in stubs {
        cells += &std::fs::read_to_string(root().join("tests/cases").join(stub)).expect("stub case");
    }

    let run = RUNS.fetch_add(1, Ordering::SeqCst);
    let dir: PathBuf = std::env::temp_dir().join(format!("ditsize-delay-{}-{run}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(root().join("tables/spiceinit"), dir.join(".spiceinit")).unwrap();
    std::fs::write(dir.join("run.sp"), format!("{cells}{body}")).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&dir)
        .output()
        .expect("ngspice must be on the PATH: the bench test cannot run without it");
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::remove_dir_all(&dir).ok();
    Run { ok: out.status.success(), log }
}

fn delay(stub: &str) -> Run {
    run_bench("delay.sp", &[stub], None)
}

fn assert_near(got: f64, want: f64, tol: f64, what: &str) {
    assert!((got - want).abs() <= tol, "{what}: {got}, expected {want} within {tol}");
}

// EQUAL EDGES

#[test]
fn equal_edges_of_40_ns_read_40_ns_without_skew() {
    let r = delay("delay_stub_40ns.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("tpd_ns"), 40.0, DELAY_NS, "tpd_ns");
    assert_near(r.figure("tplh_ns"), 40.0, DELAY_NS, "tplh_ns");
    assert_near(r.figure("tphl_ns"), 40.0, DELAY_NS, "tphl_ns");
    // 20 ps at most between the edges, of 40 ns
    assert_near(r.figure("skew_pct"), 0.0, 0.05, "skew_pct");
    assert_near(r.figure("drift_pct"), 0.0, 0.05, "drift_pct");
}

// UNEQUAL EDGES

#[test]
fn a_fast_rise_and_a_slow_fall_are_told_apart() {
    let r = delay("delay_stub_rise_30ns_fall_50ns.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("tplh_ns"), 30.0, DELAY_NS, "tplh_ns");
    assert_near(r.figure("tphl_ns"), 50.0, DELAY_NS, "tphl_ns");
    assert_near(r.figure("tpd_ns"), 40.0, DELAY_NS, "tpd_ns");
    // 0.05 % from 20 ps between the edges, 0.02 % from tpd's 15 ps
    assert_near(r.figure("skew_pct"), 50.0, 0.07, "skew_pct");
}

#[test]
fn a_slow_rise_and_a_fast_fall_are_told_apart() {
    let r = delay("delay_stub_rise_50ns_fall_30ns.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("tplh_ns"), 50.0, DELAY_NS, "tplh_ns");
    assert_near(r.figure("tphl_ns"), 30.0, DELAY_NS, "tphl_ns");
    assert_near(r.figure("tpd_ns"), 40.0, DELAY_NS, "tpd_ns");
    assert_near(r.figure("skew_pct"), 50.0, 0.07, "skew_pct");
}

// DRIFT

// Each period's tpd is good to 10 ps from the 7-digit edges, so drift_pct to
// 0.05 % of 40 ns, twice over: 0.4 % and 0.6 % lie clear of the 0.5 % limit.

#[test]
fn a_drift_of_0_4_percent_passes() {
    let r = delay("delay_stub_drift_under.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("drift_pct"), 0.4, 0.05, "drift_pct");
    // the mean delay of periods 27 to 30 lies 0.75 us before period 30's 40 ns
    assert_near(r.figure("tpd_ns"), 40.0 - 1.0666667e-4 * 750.0, DELAY_NS, "tpd_ns");
}

#[test]
fn a_drift_of_0_6_percent_voids_the_run() {
    let r = delay("delay_stub_drift_over.sp");
    assert!(!r.ok, "the run passed:\n{}", r.log);
    assert!(
        r.log.lines().any(|l| l.starts_with("delay bench: tpd moves from ") && l.ends_with(" s in period 30")),
        "no drift message in the log:\n{}",
        r.log
    );
    assert!(!r.log.lines().any(|l| l.starts_with("tpd_ns = ")), "a figure was printed:\n{}", r.log);
}

// RAILS

#[test]
fn a_swing_within_ten_percent_of_both_rails_passes() {
    let r = delay("delay_stub_swing_inside.sp");
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("tpd_ns"), 40.0, DELAY_NS, "tpd_ns");
}

#[test]
fn a_stage_short_of_the_low_rail_voids_the_run() {
    let low = delay("delay_stub_swing_low_short.sp")
        .fails_with_level("delay bench: stage 3 falls only to ", " V in periods 27 to 30");
    assert_near(low, 0.19, LEVEL_V, "low");
}

#[test]
fn a_stage_short_of_the_high_rail_voids_the_run() {
    let high = delay("delay_stub_swing_high_short.sp")
        .fails_with_level("delay bench: stage 3 rises only to ", " V in periods 27 to 30");
    assert_near(high, 1.61, LEVEL_V, "high");
}

// MISSING EDGES

#[test]
fn a_stuck_line_has_no_rising_edge_at_stage_2() {
    delay("delay_stub_stuck.sp").fails_with("delay bench: stage 2 has no rising edge in period 27");
}

#[test]
fn a_fading_line_has_no_falling_edge_at_stage_3() {
    delay("delay_stub_fading.sp").fails_with("delay bench: stage 3 has no falling edge after stage 2 rises in period 27");
}

#[test]
fn a_line_that_stops_is_caught_in_its_period() {
    delay("delay_stub_stops.sp").fails_with("delay bench: stage 3 has no rising edge after stage 2 falls in period 29");
}

// A SHORT RUN

#[test]
fn a_transient_cut_short_voids_the_run() {
    run_bench("delay.sp", &["delay_stub_40ns.sp"], Some(("tran 0.2n 15.2u", "tran 0.2n 12u")))
        .fails_with("delay bench: the transient does not end at 15.2 us");
}

// JOINED BENCH

#[test]
fn the_joined_deck_is_the_delay_deck_with_the_reference_for_the_source() {
    let deck = |name: &str| {
        let text = std::fs::read_to_string(root().join("benches").join(name)).expect("the bench");
        text.lines().skip_while(|l| l.starts_with('*')).map(str::to_string).collect::<Vec<_>>()
    };
    let joined: Vec<String> = deck("joined.sp")
        .into_iter()
        .filter(|l| !l.contains("ibias_v"))
        .map(|l| if l == "Xref vdd 0 ibias iref100n" { "Ib ibias 0 100n".to_string() } else { l })
        .map(|l| l.replace("\"joined bench: ", "\"delay bench: "))
        .collect();
    assert_eq!(joined, deck("delay.sp"));
}

#[test]
fn the_joined_bench_reads_the_stand_in_as_the_delay_bench_does() {
    let r = run_bench("joined.sp", &["delay_stub_40ns.sp", "delay_stub_iref100n.sp"], None);
    assert!(r.ok, "{}", r.log);
    assert_near(r.figure("tpd_ns"), 40.0, DELAY_NS, "tpd_ns");
    assert_near(r.figure("skew_pct"), 0.0, 0.05, "skew_pct");
    // 100 nA through the stand-in bias's 1 Mohm from VDD
    assert_near(r.figure("ibias_v"), 1.7, 1e-6, "ibias_v");
}
