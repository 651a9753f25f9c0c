//! The prediction check (src/predict.rs) and the solver's pure parts.

use ditsize::predict::{self, Curve};
use ditsize::solver;
use ditsize::tables::TEMPS;

/// A curve with Iref(27) = 100 nA, ends e40 and e85, a straight line through 27 °C.
fn curve(scale: f64, e40: f64, e85: f64) -> Curve {
    let at = TEMPS
        .iter()
        .map(|&t| {
            let e = if t < 27.0 { e40 * (27.0 - t) / 67.0 } else { e85 * (t - 27.0) / 58.0 };
            scale * 100e-9 * (1.0 + e)
        })
        .collect();
    Curve { i27: scale * 100e-9, at }
}

#[test]
fn a_prediction_that_holds_passes() {
    let sim = curve(1.0, 0.02, 0.03);
    assert!(predict::compare(&curve(1.2, 0.03, 0.02), &sim).unwrap().is_empty());
}

#[test]
fn iref_just_past_25_percent_fails_above_and_below() {
    let sim = curve(1.0, 0.02, 0.03);
    assert!(predict::compare(&curve(1.249, 0.02, 0.03), &sim).unwrap().is_empty());
    assert!(predict::compare(&curve(0.751, 0.02, 0.03), &sim).unwrap().is_empty());
    for k in [1.2501, 0.7499] {
        let m = predict::compare(&curve(k, 0.02, 0.03), &sim).unwrap();
        assert_eq!(m.len(), 1, "{m:?}");
        assert!(m[0].starts_with("Iref(27 C)"), "{m:?}");
    }
}

#[test]
fn tc_and_ends_just_past_2x_fail_above_and_below() {
    // a monotone simulated curve: -2 % at -40 C, +2 % at 85 C
    let sim = curve(1.0, -0.02, 0.02);
    assert!(predict::compare(&curve(1.0, -0.0399, 0.0399), &sim).unwrap().is_empty());
    assert!(predict::compare(&curve(1.0, -0.01002, 0.01002), &sim).unwrap().is_empty());
    // just past 2x above, and just past 2x below: the TC and both ends miss
    let above = predict::compare(&curve(1.0, -0.0402, 0.0402), &sim).unwrap();
    assert_eq!(above.len(), 3, "{above:?}");
    assert!(above[0].starts_with("box TC"), "{above:?}");
    let below = predict::compare(&curve(1.0, -0.00998, 0.00998), &sim).unwrap();
    assert_eq!(below.len(), 3, "{below:?}");
    // one end alone past 2x, in either order of the two ends
    let sim = curve(1.0, 0.02, 0.02);
    let m = predict::compare(&curve(1.0, 0.041, 0.02), &sim).unwrap();
    assert!(m.iter().any(|x| x.starts_with("Iref(-40)")) && !m.iter().any(|x| x.starts_with("Iref(85)")), "{m:?}");
    let m = predict::compare(&curve(1.0, 0.02, 0.041), &sim).unwrap();
    assert!(m.iter().any(|x| x.starts_with("Iref(85)")) && !m.iter().any(|x| x.starts_with("Iref(-40)")), "{m:?}");
}

#[test]
fn an_end_of_the_other_sign_fails() {
    let sim = curve(1.0, 0.02, 0.03);
    let m = predict::compare(&curve(1.0, -0.02, 0.03), &sim).unwrap();
    assert!(m.iter().any(|x| x.contains("of the other sign")), "{m:?}");
}

#[test]
fn a_nan_or_short_curve_cannot_be_compared() {
    let sim = curve(1.0, 0.02, 0.03);
    let mut bad = curve(1.0, 0.02, 0.03);
    bad.at[3] = f64::NAN;
    assert!(predict::compare(&bad, &sim).is_err());
    assert!(predict::compare(&sim, &bad).is_err());
    let short = Curve { i27: 1e-7, at: vec![1e-7; 5] };
    assert!(predict::compare(&short, &sim).is_err());
}

#[test]
fn the_sweep_log_is_read_strictly() {
    let mut log = String::from("i27 = 9.976e-08\n");
    for t in TEMPS {
        log += &format!("iT {t} = 1.0e-07\n");
    }
    let c = predict::parse_log(&log).unwrap();
    assert_eq!(c.at.len(), 11);
    // a missing temperature, a missing Iref(27 C), an unparsed value, a dead core
    assert!(predict::parse_log(&log.replace("iT 85 = 1.0e-07\n", "")).is_err());
    assert!(predict::parse_log(&log.replace("i27 = 9.976e-08\n", "")).is_err());
    assert!(predict::parse_log(&log.replace("iT 10 = 1.0e-07", "iT 10 = x")).is_err());
    assert!(predict::parse_log(&log.replace("i27 = 9.976e-08", "i27 = 2e-12")).is_err());
    assert!(predict::parse_log("").is_err());
}

#[test]
fn box_tc_by_hand() {
    // (110 - 90) / (100 * 125) = 1600 ppm/C
    let mut at = vec![100e-9; 11];
    at[0] = 90e-9;
    at[10] = 110e-9;
    assert!((solver::box_tc(&at).unwrap() - 1600.0).abs() < 1e-6);
    assert!(solver::box_tc(&[1e-7, f64::NAN]).is_err());
    assert!(solver::box_tc(&[]).is_err());
}

#[test]
fn quantise_and_snap() {
    // S7 = 1/7 of a 1 x 2 um unit: 2 strings of 7
    assert_eq!(solver::quantise(1.0 / 7.0, 1.0, 2.0, 8, 1..=12).unwrap(), (2, 7));
    // S = 1/17 of 1 x 2 um units: 1 string of 9 gives 1/18 (ln error 0.057), 1 of 8 gives 1/16 (0.061)
    assert_eq!(solver::quantise(1.0 / 17.0, 1.0, 2.0, 8, 1..=12).unwrap(), (1, 9));
    // and the series counts it may use bound it: with 1..=8 only, 1/16
    assert_eq!(solver::quantise(1.0 / 17.0, 1.0, 2.0, 8, 1..=8).unwrap(), (1, 8));
    assert!(solver::quantise(0.0, 1.0, 2.0, 8, 1..=12).is_err());
    assert!(solver::quantise(f64::NAN, 1.0, 2.0, 8, 1..=12).is_err());
    assert_eq!(solver::snap_5nm(12.7913), 12.79);
    assert_eq!(solver::snap_5nm(12.7926), 12.795);
}

#[test]
fn a_node_voltage_just_past_its_tolerance_fails_above_and_below() {
    use ditsize::predict::hold_vds;
    let sim = [("MN1", 0.300), ("MN5", 0.030)];
    // 20 % of 300 mV is 60 mV; 30 mV takes the 10 mV floor
    assert!(hold_vds(&[("MN1", 0.3599), ("MN5", 0.0399)], &sim).unwrap().is_empty());
    assert!(hold_vds(&[("MN1", 0.2401), ("MN5", 0.0201)], &sim).unwrap().is_empty());
    for model in [[("MN1", 0.3601), ("MN5", 0.030)], [("MN1", 0.2399), ("MN5", 0.030)]] {
        let m = hold_vds(&model, &sim).unwrap();
        assert!(m.len() == 1 && m[0].starts_with("MN1"), "{m:?}");
    }
    for model in [[("MN1", 0.300), ("MN5", 0.0401)], [("MN1", 0.300), ("MN5", 0.0199)]] {
        let m = hold_vds(&model, &sim).unwrap();
        assert!(m.len() == 1 && m[0].starts_with("MN5"), "{m:?}");
    }
    // a swapped sense within the floor still misses
    let m = hold_vds(&[("MN5", -0.002)], &[("MN5", 0.002)]).unwrap();
    assert_eq!(m.len(), 1);
    // unequal lists, other devices, a NaN: no comparison
    assert!(hold_vds(&[("MN1", 0.3)], &sim).is_err());
    assert!(hold_vds(&[("MN2", 0.3), ("MN5", 0.03)], &sim).is_err());
    assert!(hold_vds(&[("MN1", f64::NAN), ("MN5", 0.03)], &sim).is_err());
    assert!(hold_vds(&[], &[]).is_err());
}

#[test]
fn the_node_op_log_must_hold_every_node() {
    use ditsize::predict::{parse_nodes, vds_of_nodes, OP_NODES};
    let mut log = String::from("iref = 1.0e-07\n");
    for (k, (n, _)) in OP_NODES.iter().enumerate() {
        log += &format!("{n} = {}\n", 0.1 * (k + 1) as f64);
    }
    let (i, v) = parse_nodes(&log).unwrap();
    assert_eq!(i, 1e-7);
    assert_eq!(v.len(), OP_NODES.len());
    // MN1's V_DS is vn - na: nodes 2 and 6 of the list (0.2 - 0.6)
    let d = vds_of_nodes(&v).unwrap();
    assert_eq!(d[0].0, "MN1");
    assert!((d[0].1 - (0.2 - 0.6)).abs() < 1e-12);
    // a node left out, a garbled value, a NaN, a dead core
    let dropped: String = log.lines().filter(|l| !l.starts_with("pb =")).map(|l| format!("{l}\n")).collect();
    assert!(format!("{:#}", parse_nodes(&dropped).unwrap_err()).contains("pb"));
    assert!(parse_nodes(&log.replace("vg = 0.1", "vg = 0.1x")).is_err());
    assert!(parse_nodes(&log.replace("vg = 0.1", "vg = nan")).is_err());
    assert!(parse_nodes(&log.replace("iref = 1.0e-07", "iref = 1.0e-12")).is_err());
    assert!(vds_of_nodes(&v[1..]).is_err());
    // one node by name; a name not in the list, or too few values, fails
    assert_eq!(ditsize::predict::node(&v, "vn").unwrap(), 0.2);
    assert!(ditsize::predict::node(&v, "vz").is_err());
    assert!(ditsize::predict::node(&v[..3], "x5").is_err());
}

#[test]
fn the_model_idd_just_past_ten_percent_fails_above_and_below() {
    use ditsize::predict::hold_idd;
    hold_idd(439.9e-9, 400e-9).unwrap();
    hold_idd(360.1e-9, 400e-9).unwrap();
    assert!(hold_idd(440.1e-9, 400e-9).is_err());
    assert!(hold_idd(359.9e-9, 400e-9).is_err());
    assert!(hold_idd(f64::NAN, 400e-9).is_err());
    assert!(hold_idd(400e-9, 0.0).is_err());
}

#[test]
fn an_offset_on_devices_of_two_gate_nets_is_refused() {
    let net = ".subckt a VSS VN VG\nXMN4_1_1 nb VN X5 VSS m W=8 L=16 nf=1\nXMN2_1_1 vp VG nb VSS m W=2 L=4 nf=1\n.ends a\n";
    let e = ditsize::predict::with_gate_offset(net, &["MN4", "MN2"], 1e-3).unwrap_err();
    assert!(format!("{e:#}").contains("one gate net"), "{e:#}");
}
