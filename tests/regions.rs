//! Region margins, the supply current and the square-law estimates of Iref
//! ("A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit",
//! section II-B) against hand values.

use ditsize::regions::{self, Eq13Inputs, Region};

const PHIT: f64 = 0.02585;

/// The point of the hand calculations below.
fn point() -> Eq13Inputs {
    Eq13Inputs {
        kn: 200e-6,
        s4_over_s3: 8.0,
        s5: 0.3,
        s6: 0.06,
        s7: 0.14,
        eta: 1.4,
        phit: PHIT,
        vth5: 0.55,
        vth6: 0.55,
        vth7: 0.62,
    }
}

fn rel(x: f64, want: f64) -> f64 {
    (x / want - 1.0).abs()
}

#[test]
fn vdsat_at_hand_values() {
    // i_f = 0: φt(1 + 3) = 4φt; i_f = 3: φt(2 + 3) = 5φt
    assert!((regions::vdsat(PHIT, 0.0) - 4.0 * PHIT).abs() < 1e-15);
    assert!((regions::vdsat(PHIT, 3.0) - 5.0 * PHIT).abs() < 1e-15);
}

#[test]
fn margins_just_past_each_limit() {
    // i_f = 3: V_DSsat = 5φt = 129.25 mV; 1 µV either side
    let sat = 5.0 * PHIT;
    let m = |r, vds| regions::margin(r, vds, 3.0, PHIT).unwrap();
    assert!(m(Region::Saturation, sat + 1e-6) > 0.0);
    assert!(m(Region::Saturation, sat - 1e-6) < 0.0);
    assert!(m(Region::Triode, sat - 1e-6) > 0.0);
    assert!(m(Region::Triode, sat + 1e-6) < 0.0);
    assert!((m(Region::Saturation, 0.2) - (0.2 - sat)).abs() < 1e-15);
    assert!((m(Region::Triode, 0.0) - sat).abs() < 1e-15);
}

#[test]
fn margin_refuses_bad_inputs() {
    let s = Region::Saturation;
    assert!(regions::margin(s, f64::NAN, 1.0, PHIT).is_err());
    assert!(regions::margin(s, f64::INFINITY, 1.0, PHIT).is_err());
    assert!(regions::margin(s, -1e-9, 1.0, PHIT).is_err());
    assert!(regions::margin(s, 0.1, -1e-9, PHIT).is_err());
    assert!(regions::margin(s, 0.1, f64::NAN, PHIT).is_err());
    assert!(regions::margin(s, 0.1, 1.0, 0.0).is_err());
    assert!(regions::margin(s, 0.1, 1.0, -PHIT).is_err());
    assert!(regions::margin(s, 0.1, 1.0, f64::NAN).is_err());
}

#[test]
fn worst_in_both_orders() {
    let a = ("MN5".to_string(), 0.030);
    let b = ("MP3".to_string(), -0.002);
    assert_eq!(regions::worst(&[a.clone(), b.clone()]).unwrap(), b);
    assert_eq!(regions::worst(&[b.clone(), a.clone()]).unwrap(), b);
    assert!(regions::worst(&[]).is_err());
    assert!(regions::worst(&[a.clone(), ("MN7".to_string(), f64::NAN)]).is_err());
    assert!(regions::worst(&[("MN7".to_string(), f64::NAN), a]).is_err());
}

#[test]
fn idd_sums_and_refuses_bad_entries() {
    assert!((regions::idd(&[100e-9, 100e-9, 400e-9]).unwrap() - 600e-9).abs() < 1e-21);
    assert!(regions::idd(&[]).is_err());
    assert!(regions::idd(&[100e-9, -1e-12]).is_err());
    assert!(regions::idd(&[100e-9, f64::NAN]).is_err());
    assert!(regions::idd(&[f64::INFINITY]).is_err());
}

#[test]
fn eq13_at_a_hand_value() {
    // L = η φt ln K = 1.4 × 0.02585 × 2.0794415416798357 = 0.07525498939339326 V
    // 2 S5 L²                          = 0.6 × 0.005663313428599732    = 3.397988057159839e-3
    // S6² (V_TH6 − V_TH7)²             = 0.0036 × 0.0049              = 1.764e-5
    // 2 S5 S6 L (2V_TH5 + V_TH7 − 3V_TH6) = 0.036 × L × 0.07          = 1.8964257327135116e-4
    // bracket                                                         = 3.60527063043119e-3
    // K_n S7/(4 S6²) = 200e-6 × 0.14 / 0.0144                         = 1.9444444444444446e-3
    // Iref = 1.9444444e-3 × 3.60527063e-3                             = 7.010248448060648e-6 A
    let i = regions::eq13_iref(&point()).unwrap();
    assert!(rel(i, 7.010248448060648e-6) < 1e-9, "{i}");
}

#[test]
fn the_estimates_refuse_bad_inputs() {
    let bad = [
        Eq13Inputs { s4_over_s3: 1.0, ..point() },
        Eq13Inputs { s4_over_s3: f64::NAN, ..point() },
        Eq13Inputs { kn: 0.0, ..point() },
        Eq13Inputs { s6: -0.06, ..point() },
        Eq13Inputs { phit: f64::INFINITY, ..point() },
        Eq13Inputs { vth7: f64::NAN, ..point() },
    ];
    for p in &bad {
        assert!(regions::eq13_iref(p).is_err(), "{p:?}");
        assert!(regions::eq569_iref(p).is_err(), "{p:?}");
        assert!(regions::loop_iref(p).is_err(), "{p:?}");
    }
    // a negative Iref from eq. (13): V_TH5 = −0.2 V makes the cross term
    // 0.036 L (−0.4 + 0.62 − 1.65) = −3.874e-3, below −(3.398e-3 + 1.764e-5)
    let neg = Eq13Inputs { vth5: -0.2, ..point() };
    assert!(regions::eq13_iref(&neg).is_err());
}

#[test]
fn eq569_has_no_root_at_the_hand_point() {
    // 2 V_TH5 − V_TH7 − V_TH6 = −0.07 V < 0: the denominator of eq. (6) is
    // negative for every Iref, so eq. (6) = eq. (9) has no root
    let e = regions::eq569_iref(&point()).unwrap_err().to_string();
    assert!(e.contains("no sign change"), "{e}");
}

#[test]
fn eq569_satisfies_eq6_eq9_where_it_has_a_root() {
    // V_TH5 = 0.70 V: c = 2 V_TH5 − V_TH7 − V_TH6 = 0.23 V. The quadratic
    // a² + 2(d + r)a + d² − 2rc = 0 (d = 0.07, r = S5 L/S6 = 0.37627494696696631)
    // gives a = −(d + r) + √(r² + 2r(d + c)) = 0.15981729345125014 V and
    // Iref = K_n S7 a²/2 = 3.5758194200516203e-7 A; eq. (13) at this point
    // gives 8.590603225321907e-6 A, 24 times as much
    let p = Eq13Inputs { vth5: 0.70, ..point() };
    let i = regions::eq569_iref(&p).unwrap();
    let v6 = regions::eq6_vds5(&p, i).unwrap();
    let v9 = regions::vds5(&p);
    assert!(rel(v6, v9) < 1e-9, "eq. (6) {v6} against eq. (9) {v9}");
    assert!(rel(i, 3.5758194200516203e-7) < 1e-9, "{i}");
    assert!(rel(regions::eq13_iref(&p).unwrap(), 8.590603225321907e-6) < 1e-9);
}

#[test]
fn loop_iref_satisfies_eqs_1_to_4_and_9() {
    // at the hand point: a = 0.57349633264945594 V, V_G = 1.5697712796164222 V,
    // V_DS6 = 0.37627494696696631 V, Iref = 4.604572609873256e-6 A
    // (eq. (13): 7.010248448060648e-6 A)
    let p = point();
    let i = regions::loop_iref(&p).unwrap();
    assert!(rel(i, 4.604572609873256e-6) < 1e-9, "{i}");
    let a = regions::overdrive7(&p, i);
    let (vg, vds6) = regions::loop_vg_vds6(&p, i);
    let vds5 = regions::vds5(&p);
    // (1) with (2) and (3): V_G = V_DS6 + V_TH7 + a
    assert!((vg - (vds6 + p.vth7 + a)).abs() < 1e-12);
    // (4): Iref = K_n S6 (V_G − V_TH6) V_DS6 = K_n S5 (V_G − V_TH5) V_DS5
    assert!(rel(p.kn * p.s6 * (vg - p.vth6) * vds6, i) < 1e-9);
    assert!(rel(p.kn * p.s5 * (vg - p.vth5) * vds5, i) < 1e-9);
}

#[test]
fn kn_from_isq_inverts_the_specific_current() {
    // I_SQ = n K_n φt²/2: n = 1.3, K_n = 250 µA/V², φt = 25.85 mV → 108.58 nA
    let (n, kn) = (1.3, 250e-6);
    let isq = n * kn * PHIT * PHIT / 2.0;
    assert!(rel(regions::kn_from_isq(isq, n, PHIT), kn) < 1e-14);
}
