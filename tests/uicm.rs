//! The unified model against hand values ("Design and testing of a CMOS
//! Self-Biased Current Source", section II, eqs. (3)-(11)).

use ditsize::uicm;

#[test]
fn f_at_hand_values() {
    // F(3): √4 − 2 + ln 1 = 0; F(8): √9 − 2 + ln 2 = 1 + ln 2
    assert!(uicm::f(3.0).unwrap().abs() < 1e-15);
    assert!((uicm::f(8.0).unwrap() - (1.0 + 2f64.ln())).abs() < 1e-14);
    // F(0.808) = √1.808 − 2 + ln(√1.808 − 1) = 1.344619 − 2 + ln 0.344619 = −1.72070
    assert!((uicm::f(0.808).unwrap() - (-1.72070)).abs() < 5e-6, "{}", uicm::f(0.808).unwrap());
}

#[test]
fn f_is_increasing_and_its_derivative_matches_a_difference() {
    for &i in &[1e-4, 0.01, 0.5, 3.0, 80.0, 1e4] {
        let h = i * 1e-6;
        let fd = (uicm::f(i + h).unwrap() - uicm::f(i - h).unwrap()) / (2.0 * h);
        let d = uicm::df(i).unwrap();
        assert!(d > 0.0);
        assert!((fd / d - 1.0).abs() < 1e-6, "i = {i}: {fd} against {d}");
    }
}

#[test]
fn the_inverse_round_trips_over_eight_decades() {
    for k in -40..=40 {
        let i = 10f64.powf(k as f64 / 10.0);
        let back = uicm::f_inv(uicm::f(i).unwrap()).unwrap();
        assert!((back / i - 1.0).abs() < 1e-10, "i = {i}: back {back}");
    }
    // and the other way, from the normalised voltage
    for &v in &[-12.0, -3.0, 0.0, 1.5, 40.0] {
        let i = uicm::f_inv(v).unwrap();
        assert!((uicm::f(i).unwrap() - v).abs() < 1e-10, "v = {v}");
    }
}

#[test]
fn a_level_that_is_not_positive_and_finite_is_an_error() {
    for bad in [0.0, -1.0, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        assert!(uicm::f(bad).is_err(), "F({bad})");
        assert!(uicm::df(bad).is_err(), "F'({bad})");
        assert!(uicm::vds1(bad, 10.0).is_err(), "V_DS1({bad})");
    }
    assert!(uicm::f_inv(f64::NAN).is_err());
    assert!(uicm::f_inv(f64::INFINITY).is_err());
    // α must exceed 1, aspect ratios must be positive
    assert!(uicm::vds1(1.0, 1.0).is_err());
    assert!(uicm::vds1(1.0, f64::NAN).is_err());
    assert!(uicm::alpha(0.0, 1.0).is_err());
    assert!(uicm::s_equiv(1.0, -2.0).is_err());
}

#[test]
fn self_cascode_relations() {
    // eq. (3): α = 1 + S2/S1; Table I's M1/M2: S1 = 0.0796, S2 = 1.263 gives 16.9
    let a = uicm::alpha(0.0796, 1.263).unwrap();
    assert!((a - 16.867).abs() < 1e-3, "{a}");
    assert_eq!(uicm::if2(0.8079, 16.9).unwrap(), 0.8079 / 16.9);
    // eq. (11): 1/S_e = 1/S1 + 1/S2
    assert!((uicm::s_equiv(1.0, 3.0).unwrap() - 0.75).abs() < 1e-15);
    // eq. (4) tends to eq. (8), ln α, in weak inversion, and eq. (7) holds in moderate inversion
    let v = uicm::vds1(1e-6, 16.9).unwrap();
    assert!((v - 16.9f64.ln()).abs() < 1e-6, "{v}");
    let full = uicm::vds1(0.2, 16.9).unwrap();
    let approx = uicm::vds1_moderate(0.2, 16.9).unwrap();
    assert!((full - approx).abs() < 0.01 * full, "{full} against {approx}");
    // the paper's example: V_DS1 = 3 φt at α1 = 16.9, i_f1 = 0.808 (to the paper's three digits)
    assert!((uicm::vds1(0.808, 16.9).unwrap() - 3.0).abs() < 0.01);
}

#[test]
fn phi_t_at_27_c() {
    assert!((uicm::phi_t(27.0) - 0.025865).abs() < 1e-6);
}
