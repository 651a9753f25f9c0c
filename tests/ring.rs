//! The ring check of delay_stage: its reader of the ring bench's output and
//! its limit against 1/(10 tpd) of the delay bench.

use ditsize::delay::check::{self, Row};
use ditsize::delay::ring::{self, Ring};

fn ring_at(corner: &str, t: f64, freq_mhz: f64) -> Ring {
    Ring { corner: corner.into(), temp_c: t, freq_mhz }
}

fn delay_at(corner: &str, t: f64, tpd_ns: f64) -> Row {
    Row { corner: corner.into(), temp_c: t, tpd_ns, skew_pct: 5.0 }
}

// LIMIT

#[test]
fn the_ring_holds_within_ten_percent_and_misses_just_past_it() {
    // tpd 50 ns: 1/(10 tpd) is 2 MHz
    let delay = vec![delay_at("tt", 27.0, 50.0)];
    for (f, miss) in [(2.1998, false), (2.2002, true), (1.8002, false), (1.7998, true), (2.0, false)] {
        let (lines, misses) = ring::hold(&[ring_at("tt", 27.0, f)], &delay).expect("complete");
        assert_eq!(lines.len(), 1);
        assert_eq!(misses.len() == 1, miss, "{f} MHz: {misses:?}");
    }
}

#[test]
fn the_ratio_is_the_ring_over_the_delay_bench() {
    let r = ring::ratio(&ring_at("tt", 27.0, 1.8), &delay_at("tt", 27.0, 50.0));
    assert!((r - 0.9).abs() < 1e-12, "{r}");
    let r = ring::ratio(&ring_at("tt", 27.0, 2.0), &delay_at("tt", 27.0, 45.0));
    assert!((r - 0.9).abs() < 1e-12, "{r}");
}

#[test]
fn only_tt_at_27_c_is_held_and_every_point_is_printed() {
    let delay = vec![delay_at("tt", 27.0, 50.0), delay_at("ss", 27.0, 50.0)];
    let (lines, misses) = ring::hold(&[ring_at("tt", 27.0, 2.0), ring_at("ss", 27.0, 1.0)], &delay).expect("complete");
    assert_eq!((lines.len(), misses.len()), (2, 0), "{lines:?}");
    let (_, misses) = ring::hold(&[ring_at("tt", 27.0, 1.0), ring_at("ss", 27.0, 2.0)], &delay).expect("complete");
    assert_eq!(misses.len(), 1, "{misses:?}");
}

#[test]
fn a_missing_or_bad_figure_fails() {
    let delay = vec![delay_at("tt", 27.0, 50.0)];
    assert!(ring::hold(&[ring_at("ss", 27.0, 2.0)], &delay).is_err(), "no tt at 27 C in the ring");
    assert!(ring::hold(&[ring_at("tt", 27.0, 2.0)], &[delay_at("tt", 85.0, 50.0)]).is_err(), "a point the delay bench lacks");
    assert!(ring::hold(&[ring_at("tt", 27.0, 2.0), ring_at("ff", 27.0, 2.0)], &delay).is_err(), "a corner the delay bench lacks");
    assert!(ring::hold(&[ring_at("tt", 27.0, f64::NAN)], &delay).is_err());
    assert!(ring::hold(&[ring_at("tt", 27.0, 0.0)], &delay).is_err());
    assert!(ring::hold(&[ring_at("tt", 27.0, 2.0)], &[delay_at("tt", 27.0, -50.0)]).is_err());
    assert!(ring::hold(&[ring_at("tt", 27.0, 2.0)], &[delay_at("tt", 27.0, f64::INFINITY)]).is_err());
}

// READER

const RING: &str = "\
ring tt temp=27.0: t12=5.9638e-06, t13=6.5124e-06, t19=9.8064e-06, t20=1.0355e-05, low_n1=-0.0075385, high_n1=1.8027, first_ns=548.66, last_ns=549.1, period_ns=548.96, freq_mhz=1.8216, tpd_ring_ns=54.896
ring ss temp=27.0: period_ns=500.0, freq_mhz=2.0, tpd_ring_ns=50.0
Not a sign-off. Schematic of delay_bias, delay_stage; runs in build/delay_stage/ring/ring/spec
";

const DELAY: &str = "\
delay tt temp=27.0: t2r=1.0887e-07, t3f=1.588e-07, tplh_ns=46.971, tphl_ns=49.932, tpd_ns=48.452, skew_pct=6.1112
delay tt temp=27.0 mismatch: tplh_ns=31.965..56.37(sigma 6.42), tpd_ns=35.597..57.673(sigma 5.74), skew_pct=0.02505..36.86(sigma 7.86)
row tpd_target, met on the schematic: 48.4517 ns (at least 45, at most 55) at tt temp=27.0
";

#[test]
fn the_bench_outputs_are_read() {
    assert_eq!(ring::parse_ring(RING, "ring.txt").unwrap(), vec![ring_at("tt", 27.0, 1.8216), ring_at("ss", 27.0, 2.0)]);
    assert_eq!(check::parse_sim(DELAY, "delay.txt").unwrap(), vec![Row { corner: "tt".into(), temp_c: 27.0, tpd_ns: 48.452, skew_pct: 6.1112 }]);
}

#[test]
fn a_garbled_or_short_ring_output_fails() {
    for (bad, why) in [
        (RING.replace("freq_mhz=1.8216", "freq_mhz=x"), "freq_mhz is not a number"),
        (RING.replace(", freq_mhz=1.8216", ""), "no freq_mhz"),
        (RING.replace("ring ss temp=27.0: period_ns=500.0, freq_mhz=2.0, tpd_ring_ns=50.0", "ring ss temp=27.0: ngspice: exit code 1; see run.log"), "no freq_mhz"),
        (RING.replace("ring ss temp=27.0:", "ring ss:"), "no temperature"),
        (RING.replace("ss temp=27.0", "tt temp=27.0"), "a point twice"),
        (RING.replace("ring ss temp=27.0: ", "ring ss temp=27.0 "), "not a point line"),
        ("Not a sign-off.\n".to_string(), "no point of the ring bench"),
        (DELAY.to_string(), "no point of the ring bench"),
    ] {
        let msg = format!("{:#}", ring::parse_ring(&bad, "ring.txt").expect_err(why));
        assert!(msg.contains(why), "{why}: {msg}");
    }
}
