//! The table extraction (src/tables.rs): the gm/ID method against a hand
//! calculation (docs/tables.md) and against a sweep drawn from the model it
//! assumes, and its refusals.

use ditsize::tables::{self, Sweep, UnitRow};
use ditsize::uicm;
use std::path::Path;

fn case(name: &str) -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).expect("case")
}

/// The hand check of docs/tables.md: nu (8 × 16 µm) at tt, 27 °C, V_DS = φt/2.
const HAND_N: f64 = 1.4283;
const HAND_VT0: f64 = 0.5746;
const HAND_ISQ_NA: f64 = 173.8;

#[test]
fn the_extraction_holds_the_hand_values() {
    let s = tables::parse_sweep(&case("handcheck_nu_tt_27.dat"), "handcheck").unwrap();
    let units = vec![UnitRow { name: "nu".into(), flavour: "nfet".into(), w_um: 8.0, l_um: 16.0, series: 1, kind: None }];
    let (rows, curves) = tables::extract(&s, &units, "nfet", "tt", 27.0, "handcheck").unwrap();
    assert_eq!(rows.len(), 1);
    let r = &rows[0];
    let isq_na = r.lin.is * 16.0 / 8.0 * 1e9;
    eprintln!("tool on the hand sweep: n {:.4}, V_T0 {:.4} V, I_S {:.2} nA, I_SQ {isq_na:.1} nA; saturated sweep: n {:.4}, V_T0 {:.4} V, I_SQ {:.1} nA", r.lin.n, r.lin.vt0, r.lin.is * 1e9, r.sat.n, r.sat.vt0, r.sat.is * 2e9);
    assert!((r.lin.n / HAND_N - 1.0).abs() < 0.01, "n {}", r.lin.n);
    assert!((r.lin.vt0 - HAND_VT0).abs() < 0.002, "V_T0 {}", r.lin.vt0);
    assert!((isq_na / HAND_ISQ_NA - 1.0).abs() < 0.02, "I_SQ {isq_na} nA");
    // gm/ID against i_f: at i_f = 1e-3 close to the plateau 1/(nφt), falling above
    assert!(!curves.is_empty());
}

/// A V_GS sweep drawn from the UICM itself: n, V_T0, I_S known, plus a
/// leakage floor of 10 fA as a device has, which puts the gm/ID plateau
/// inside the sweep.
fn uicm_sweep(n: f64, vt0: f64, is: f64, vds_over_phit: f64, temp_c: f64) -> (Vec<f64>, Vec<f64>) {
    let phit = uicm::phi_t(temp_c);
    let v: Vec<f64> = (0..tables::POINTS).map(|k| k as f64 * 0.002).collect();
    let i = v
        .iter()
        .map(|&vg| {
            let vp = (vg - vt0) / n;
            let i_f = uicm::f_inv(vp / phit).unwrap();
            let i_r = if vds_over_phit.is_finite() { uicm::f_inv(vp / phit - vds_over_phit).unwrap() } else { 0.0 };
            is * (i_f - i_r) + 1e-14
        })
        .collect();
    (v, i)
}

#[test]
fn the_method_recovers_the_model_it_assumes() {
    // a second calculation: sweeps drawn from the UICM with known parameters
    for (n, vt0, is) in [(1.43, 0.57, 87e-9), (1.30, 0.95, 5e-9)] {
        let (r, io) = tables::crossing_at(0.5).unwrap();
        let (v, i) = uicm_sweep(n, vt0, is, 0.5, 27.0);
        let fit = tables::gm_id_method(&v, &i, uicm::phi_t(27.0), r, io).unwrap();
        // the 10 fA floor lowers the plateau by a few tenths of a percent
        assert!((fit.n / n - 1.0).abs() < 5e-3, "{fit:?}");
        assert!((fit.vt0 - vt0).abs() < 1e-3, "{fit:?}");
        assert!((fit.is / is - 1.0).abs() < 0.01, "{fit:?}");
        let (r, io) = tables::crossing_at(f64::INFINITY).unwrap();
        let (v, i) = uicm_sweep(n, vt0, is, f64::INFINITY, 27.0);
        let fit = tables::gm_id_method(&v, &i, uicm::phi_t(27.0), r, io).unwrap();
        assert!((fit.vt0 - vt0).abs() < 1e-3 && (fit.is / is - 1.0).abs() < 0.01, "{fit:?}");
    }
}

#[test]
fn the_crossings_follow_from_f() {
    // V_DS = φt/2: F(i_r) = −1/2, i_r = 2.1196, ratio 0.5310 (the method's 0.531), I_D = 0.8804 I_S
    let (r, io) = tables::crossing_at(0.5).unwrap();
    assert!((r - 0.5310).abs() < 1e-4 && (io - 0.8804).abs() < 1e-4, "{r} {io}");
    // saturation: i_r = 0, ratio 2/3, I_D = 3 I_S
    let (r, io) = tables::crossing_at(f64::INFINITY).unwrap();
    assert!((r - 2.0 / 3.0).abs() < 1e-12 && (io - 3.0).abs() < 1e-12);
}

/// ln I built from a chosen gm/ID curve: two humps of unequal height.
fn humps(first: f64, second: f64) -> (Vec<f64>, Vec<f64>) {
    let v: Vec<f64> = (0..tables::POINTS).map(|k| k as f64 * 0.002).collect();
    let g = |x: f64| first * (-((x - 0.3) / 0.08).powi(2)).exp() + second * (-((x - 0.7) / 0.08).powi(2)).exp() + 2.0;
    let mut ln_i = -30.0;
    let i = v
        .iter()
        .map(|&x| {
            ln_i += g(x) * 0.002;
            ln_i.exp()
        })
        .collect();
    (v, i)
}

#[test]
fn the_plateau_is_the_greatest_hump_in_either_order() {
    let phit = uicm::phi_t(27.0);
    for (a, b) in [(30.0, 20.0), (20.0, 30.0)] {
        let (v, i) = humps(a, b);
        let fit = tables::gm_id_method(&v, &i, phit, 0.5, 1.0).unwrap();
        let gmax = 1.0 / (fit.n * phit);
        assert!((gmax - 32.0).abs() < 0.1, "humps {a}, {b}: plateau {gmax}");
        // the crossing lies after the greatest hump
        assert!(fit.vt0 > if a > b { 0.3 } else { 0.7 }, "{fit:?}");
    }
}

#[test]
fn a_plateau_at_the_low_end_is_taken_there() {
    // weak inversion from the first point: gm/ID 30 /V falling to 10 /V at 1.8 V
    let phit = uicm::phi_t(27.0);
    let v: Vec<f64> = (0..tables::POINTS).map(|k| k as f64 * 0.002).collect();
    let i: Vec<f64> = v.iter().map(|&x| (30.0 * x - 5.56 * x * x).exp() * 1e-11).collect();
    let fit = tables::gm_id_method(&v, &i, phit, 0.5, 1.0).expect("a plateau at the first point");
    let gmax = 1.0 / (fit.n * phit);
    assert!((gmax - 30.0).abs() < 0.1, "{gmax}");
    assert!((fit.vt0 - 1.35).abs() < 0.01, "gm/ID halves at 1.35 V: {fit:?}");
}

#[test]
fn a_sweep_without_a_plateau_or_a_crossing_fails() {
    let phit = uicm::phi_t(27.0);
    // gm/ID rising to the end: no plateau inside
    let v: Vec<f64> = (0..tables::POINTS).map(|k| k as f64 * 0.002).collect();
    let i: Vec<f64> = v.iter().map(|&x| (x * x * 10.0).exp() * 1e-12).collect();
    assert!(tables::gm_id_method(&v, &i, phit, 0.5, 1.0).is_err());
    // a plateau that never falls to the ratio asked
    let (v, i) = humps(30.0, 0.0);
    assert!(tables::gm_id_method(&v, &i, phit, 0.01, 1.0).is_err());
    // a zero current, or too few points
    let z = vec![0.0; tables::POINTS];
    assert!(tables::gm_id_method(&v, &z, phit, 0.5, 1.0).is_err());
    assert!(tables::gm_id_method(&v[..2], &i[..2], phit, 0.5, 1.0).is_err());
}

#[test]
fn a_garbled_or_short_table_fails() {
    let good = " v-sweep i(vs_nu) i(vl_nu)\n 0 1e-12 1e-13\n 0.002 2e-12 2e-13\n";
    let s = tables::parse_sweep(good, "t").unwrap();
    assert_eq!(s.cols.len(), 3);
    assert!(tables::parse_sweep("", "t").is_err());
    assert!(tables::parse_sweep(" v-sweep i(vs_nu)\n 0 1e-12 5\n", "t").is_err());
    assert!(tables::parse_sweep(" v-sweep i(vs_nu)\n 0 nan\n", "t").is_err());
    assert!(tables::parse_sweep(" v-sweep i(vs_nu)\n 0 1e-1x\n", "t").is_err());
    // a table of 3 points is not a sweep of 901
    let units = vec![UnitRow { name: "nu".into(), flavour: "nfet".into(), w_um: 8.0, l_um: 16.0, series: 1, kind: None }];
    let e = tables::extract(&s, &units, "nfet", "tt", 27.0, "run nfet_tt, 27 C").unwrap_err();
    assert!(format!("{e:#}").contains("run nfet_tt") && format!("{e:#}").contains("901"), "{e:#}");
    // a unit without its columns
    let hand: Sweep = tables::parse_sweep(&case("handcheck_nu_tt_27.dat"), "h").unwrap();
    let other = vec![UnitRow { name: "nx".into(), flavour: "nfet".into(), w_um: 1.0, l_um: 1.0, series: 1, kind: None }];
    assert!(tables::extract(&hand, &other, "nfet", "tt", 27.0, "h").is_err());
}

#[test]
fn unit_lists_are_read_strictly() {
    let u = tables::parse_units("# head\nnu nfet 8 16\npu pfet 5 10\n", "u").unwrap();
    assert_eq!(u.len(), 2);
    assert_eq!(u[1], UnitRow { name: "pu".into(), flavour: "pfet".into(), w_um: 5.0, l_um: 10.0, series: 1, kind: None });
    for bad in ["nu nfet 8\n", "nu xfet 8 16\n", "nu nfet 0 16\n", "nu nfet 8 -1\n", "nu nfet 8 16 2\n", "# only a comment\n"] {
        assert!(tables::parse_units(bad, "u").is_err(), "{bad:?}");
    }
}

#[test]
fn a_missing_run_fails_naming_it() {
    let dir = std::env::temp_dir().join(format!("ditsize-tables-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let e = tables::run(&dir.join("runs"), &dir.join("mismatch"), &dir).unwrap_err();
    assert!(format!("{e:#}").contains("run nfet_tt"), "{e:#}");
    assert!(!dir.join("params.csv").exists(), "nothing half-written");
    std::fs::remove_dir_all(&dir).ok();
}
