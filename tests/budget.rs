//! The mismatch budget's pure parts: the table reader, the interpolation,
//! the sum, the largest source, the Monte Carlo reader and the two holds.

use ditsize::budget::{self, Device, Source};

const TABLE: &str = "flavour,unit,w_um,l_um,isq_na,i_f,id_na,pairs,mean_dvgs_mv,sigma_dvgs_mv\nnfet,nu,8,16,173.7,0.1,8.685,200,0.01,1.0\nnfet,nu,8,16,173.7,1,86.85,200,0.02,2.0\nnfet,nu,8,16,173.7,10,868.5,200,0.03,4.0\n";

// The table is read by mismatch::parse_csv (its garbled and short cases are
// tests/mismatch.rs's); the budget interpolates it.
#[test]
fn the_table_interpolates_in_ln_i_f() {
    let t = ditsize::mismatch::parse_csv(TABLE, "t.csv").unwrap();
    assert_eq!(t.len(), 3);
    // halfway in ln between 1 and 10 (i_f = sqrt(10)): 3 mV
    let (s, c) = budget::sigma_at(&t, "nu", 10f64.sqrt()).unwrap();
    assert!((s - 3.0e-3).abs() < 1e-12 && !c);
    // past the last level: the last level's value, flagged; at it: not flagged
    assert_eq!(budget::sigma_at(&t, "nu", 30.0).unwrap(), (4.0e-3, true));
    assert_eq!(budget::sigma_at(&t, "nu", 10.0).unwrap(), (4.0e-3, false));
    assert_eq!(budget::sigma_at(&t, "nu", 0.05).unwrap(), (1.0e-3, true));
    assert!(budget::sigma_at(&t, "nx", 1.0).is_err());
    assert!(budget::sigma_at(&t, "nu", f64::NAN).is_err());
}

fn dev(name: &'static str, sigma_mv: f64, sens: f64) -> Device {
    Device { name, unit: "nu".into(), units: 1, area_um2: 128.0, i_f: 1.0, sigma_vgs: sigma_mv * 1e-3, sens, clamped: false }
}

#[test]
fn the_total_is_the_root_sum_of_squares_and_the_largest_is_picked_in_either_order() {
    // 3 mV x 4 /V = 1.2 %, 4 mV x 4 /V = 1.6 %: the total 2.0 %
    let a = Source { name: "a", devices: vec![dev("MN3", 3.0, 4.0)] };
    let b = Source { name: "b", devices: vec![dev("MN4", 4.0, -4.0)] };
    assert!((budget::total(&[a.clone(), b.clone()]).unwrap() - 0.02).abs() < 1e-12);
    assert_eq!(budget::largest(&[a.clone(), b.clone()]).unwrap().name, "b");
    assert_eq!(budget::largest(&[b.clone(), a.clone()]).unwrap().name, "b");
    let s = budget::two_largest_sens(&[a.clone(), Source { name: "c", devices: vec![dev("MN7", 1.0, 9.0), dev("MN1", 1.0, 0.1)] }]).unwrap();
    assert_eq!((s[0].0, s[1].0), ("MN7", "MN3"));
    // the same devices in the other order give the same two
    let s = budget::two_largest_sens(&[Source { name: "c", devices: vec![dev("MN1", 1.0, 0.1), dev("MN7", 1.0, 9.0)] }, a.clone()]).unwrap();
    assert_eq!((s[0].0, s[1].0), ("MN7", "MN3"));
    assert!(budget::total(&[]).is_err());
    assert!(budget::largest(&[]).is_err());
    let nan = Source { name: "n", devices: vec![dev("MN5a", f64::NAN, 1.0)] };
    assert!(budget::total(&[a.clone(), nan.clone()]).is_err());
    assert!(budget::largest(&[nan]).is_err());
}

#[test]
fn the_budget_just_past_one_and_a_half_times_the_monte_carlo_fails_above_and_below() {
    budget::hold_against_mc(0.0299, 0.02).unwrap();
    budget::hold_against_mc(0.02 / 1.499, 0.02).unwrap();
    assert!(budget::hold_against_mc(0.0301, 0.02).is_err());
    assert!(budget::hold_against_mc(0.02 / 1.501, 0.02).is_err());
    assert!(budget::hold_against_mc(f64::NAN, 0.02).is_err());
    assert!(budget::hold_against_mc(0.02, 0.0).is_err());
}

#[test]
fn a_sensitivity_just_past_twenty_percent_fails_above_and_below() {
    budget::hold_sens("MN7", 11.9, 10.0).unwrap();
    budget::hold_sens("MN7", 8.1, 10.0).unwrap();
    assert!(budget::hold_sens("MN7", 12.01, 10.0).is_err());
    assert!(budget::hold_sens("MN7", 7.99, 10.0).is_err());
    assert!(budget::hold_sens("MN7", -10.0, 10.0).is_err());
    assert!(budget::hold_sens("MN7", 10.0, 0.0).is_err());
}

#[test]
fn the_monte_carlo_row_is_read_or_the_log_fails() {
    let log = "op tt: iref_na=100.01\nrow mismatch, met on the schematic: 0.02326112 (at most 0.0333) at tt, sigma/mean of 300 samples\n";
    assert_eq!(budget::parse_mc(log, "mc.log").unwrap(), (0.02326112, 300));
    assert!(format!("{:#}", budget::parse_mc("op tt: iref_na=100\n", "mc.log").unwrap_err()).contains("mc.log"));
    assert!(budget::parse_mc("row mismatch, met on the schematic: x (at most 1) at tt, sigma/mean of 300 samples\n", "mc.log").is_err());
    assert!(budget::parse_mc("row mismatch, met on the schematic: 0.02 (at most 1) at tt\n", "mc.log").is_err());
}

#[test]
fn a_gate_offset_goes_in_series_with_every_unit_of_the_device() {
    let net = ".subckt a VSS VN X5\nXMN4_1_1 nb VN X5 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1\nXMN4_2_1 nb VN X5 VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1\nXMN3_1_1 na VN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1\n.ends a\n";
    let out = ditsize::predict::with_gate_offset(net, &["MN4"], 1e-3).unwrap();
    assert!(out.contains("XMN4_1_1 nb VN_os X5") && out.contains("XMN4_2_1 nb VN_os X5"), "{out}");
    assert!(out.contains("XMN3_1_1 na VN VSS"), "{out}");
    assert!(out.contains("Vos_VN VN_os VN 1e-3\n.ends a"), "{out}");
    assert!(ditsize::predict::with_gate_offset(net, &["MN7"], 1e-3).is_err());
}

// TC BUDGET

fn flat() -> Vec<f64> {
    vec![100e-9; 11]
}

#[test]
fn the_tilt_is_the_span_of_the_ends_over_the_mean_and_a_garbled_curve_fails() {
    assert_eq!(budget::tilt(&flat()).unwrap(), 0.0);
    // ends 99 and 101 nA about a mean of 100 nA: 2 % over 125 C, 160 ppm/C; reversed, -160
    let mut c = flat();
    c[0] = 99e-9;
    c[10] = 101e-9;
    assert!((budget::tilt(&c).unwrap() - 160.0).abs() < 1e-9);
    c.swap(0, 10);
    assert!((budget::tilt(&c).unwrap() + 160.0).abs() < 1e-9);
    assert!(budget::tilt(&c[..10]).is_err());
    c[3] = f64::NAN;
    assert!(budget::tilt(&c).is_err());
    c[3] = -1e-9;
    assert!(budget::tilt(&c).is_err());
}

#[test]
fn a_sensitivity_straight_in_temperature_gives_its_slope_as_the_tilt_sensitivity() {
    // worked out: on a flat curve, d ln I / dV = a (T - 22.5) moves the ends by
    // a x 125 C and the mean not at all, so d tilt / dV = a x 1e6 ppm/C per V
    let temps = ditsize::tables::TEMPS;
    let g: Vec<f64> = temps.iter().map(|t| 1e-4 * (t - 22.5)).collect();
    assert!((budget::tilt_sens(&flat(), &g).unwrap() - 100.0).abs() < 1e-9);
    let neg: Vec<f64> = g.iter().map(|x| -x).collect();
    assert!((budget::tilt_sens(&flat(), &neg).unwrap() + 100.0).abs() < 1e-9);
    // a sensitivity flat in temperature tilts nothing
    assert!(budget::tilt_sens(&flat(), &[30.0; 11]).unwrap().abs() < 1e-9);
    assert!(budget::tilt_sens(&flat(), &g[..10]).is_err());
    let mut bad = g.clone();
    bad[5] = f64::INFINITY;
    assert!(budget::tilt_sens(&flat(), &bad).is_err());
}

#[test]
fn the_box_tc_of_a_flat_curve_with_a_normal_tilt_is_half_normal() {
    // worked out: the box TC of a flat curve tilted by t is |t|, so its mean is
    // sigma sqrt(2/pi), its sigma sigma sqrt(1 - 2/pi), and P(|t| > sigma) = 0.3173
    let s = budget::tc_spread(&flat(), 50.0, 50.0).unwrap();
    assert!((s.mean / (50.0 * (2.0 / std::f64::consts::PI).sqrt()) - 1.0).abs() < 0.01, "{s:?}");
    assert!((s.sigma / (50.0 * (1.0 - 2.0 / std::f64::consts::PI).sqrt()) - 1.0).abs() < 0.01, "{s:?}");
    assert!((s.p_over - 0.3173).abs() < 0.003, "{s:?}");
    // a bowl of 250 ppm/C with level ends: a tilt adds about |t|/2
    let temps = ditsize::tables::TEMPS;
    let bowl: Vec<f64> = temps.iter().map(|t| 100e-9 * (1.0 + 0.03125 * ((t - 22.5) / 62.5).powi(2))).collect();
    let b = ditsize::solver::box_tc(&bowl).unwrap();
    assert!((b - 246.0).abs() < 2.0, "{b}");
    let s = budget::tc_spread(&bowl, 60.0, 300.0).unwrap();
    assert!((s.mean - (b + 0.5 * 60.0 * (2.0 / std::f64::consts::PI).sqrt())).abs() < 3.0, "{s:?}");
    assert!(budget::tc_spread(&flat(), 0.0, 300.0).is_err());
    assert!(budget::tc_spread(&flat(), f64::NAN, 300.0).is_err());
    assert!(budget::tc_spread(&flat()[..5], 10.0, 300.0).is_err());
}

#[test]
fn the_tc_budget_just_past_one_and_a_half_times_the_monte_carlo_fails_above_and_below() {
    budget::hold_tc_against_mc(29.9, 20.0).unwrap();
    budget::hold_tc_against_mc(20.0 / 1.499, 20.0).unwrap();
    assert!(budget::hold_tc_against_mc(30.1, 20.0).is_err());
    assert!(budget::hold_tc_against_mc(20.0 / 1.501, 20.0).is_err());
    assert!(budget::hold_tc_against_mc(f64::NAN, 20.0).is_err());
    assert!(budget::hold_tc_against_mc(20.0, 0.0).is_err());
}

#[test]
fn the_largest_tilt_source_is_picked_in_either_order() {
    // contributions in ppm/C: 0.2 mV x 160 ppm/C per mV = 32, 0.3 mV x 90 = 27
    let pair = Source { name: "PTAT pair", devices: vec![dev("MN3", 0.2, 160e3)] };
    let mirror = Source { name: "PMOS mirror", devices: vec![dev("MPA", 0.3, -90e3)] };
    assert_eq!(budget::largest(&[pair.clone(), mirror.clone()]).unwrap().name, "PTAT pair");
    assert_eq!(budget::largest(&[mirror.clone(), pair.clone()]).unwrap().name, "PTAT pair");
    assert!((budget::total(&[pair, mirror]).unwrap() - (32f64.powi(2) + 27f64.powi(2)).sqrt()).abs() < 1e-9);
}

const TC_RUN: &str = "No. of Data Rows : 11\nimin_na = 98.3255\nimax_na = 101.694\nimean_na = 99.6158\ni_m40_na = 100.982\ni_85_na = 101.694\ntc_ppm = 270.52\n";

#[test]
fn a_tc_sample_is_read_or_its_log_fails() {
    let (tc, tilt) = budget::parse_tc_run(TC_RUN, "run.log").unwrap();
    assert_eq!(tc, 270.52);
    // (101.694 - 100.982) / (99.6158 x 125) x 1e6
    assert!((tilt - 57.18).abs() < 0.01, "{tilt}");
    let missing = TC_RUN.replace("i_85_na = 101.694\n", "");
    assert!(format!("{:#}", budget::parse_tc_run(&missing, "run.log").unwrap_err()).contains("i_85_na"));
    assert!(budget::parse_tc_run(&TC_RUN.replace("270.52", "27x"), "run.log").is_err());
    assert!(budget::parse_tc_run(&format!("{TC_RUN}tc_ppm = 1\n"), "run.log").is_err());
    assert!(budget::parse_tc_run(&TC_RUN.replace("99.6158", "0"), "run.log").is_err());
    assert!(budget::parse_tc_run("", "run.log").is_err());
}

#[test]
fn fewer_than_sixty_tc_samples_fail() {
    budget::check_tc_samples(60, "mc").unwrap();
    assert!(budget::check_tc_samples(59, "mc").is_err());
    assert!(budget::check_tc_samples(0, "mc").is_err());
}

#[test]
fn the_mean_and_sigma_of_values() {
    let (m, s) = budget::mean_sigma(&[1.0, 2.0, 3.0, 4.0]).unwrap();
    assert_eq!(m, 2.5);
    assert!((s - 1.2909944).abs() < 1e-6);
    assert!(budget::mean_sigma(&[1.0]).is_err());
    assert!(budget::mean_sigma(&[1.0, f64::NAN]).is_err());
}
