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
