//! `ditsize example`: the worked example of "Design and testing of a CMOS
//! Self-Biased Current Source", section III-B, gated on its own residuals.

use ditsize::example::{self, Inputs, Solution, PAPER_INPUTS, RESIDUAL_BOUND};

#[test]
fn the_example_passes_and_prints_the_paper_beside_it() {
    let t = example::run(&PAPER_INPUTS).expect("the example holds");
    for name in ["alpha1", "i_f1", "alpha3", "i_f3"] {
        assert!(t.contains(name), "{t}");
    }
    assert!(t.contains("16.9000") && t.contains("0.8080") && t.contains("11.2000") && t.contains("2.4500"), "{t}");
    let s = example::solve(&PAPER_INPUTS).unwrap();
    // with φt at 27 °C the first pair lands within 2 % of the paper's
    assert!((s.alpha1 / 16.9 - 1.0).abs() < 0.02 && (s.if1 / 0.808 - 1.0).abs() < 0.02, "{s:?}");
    for (name, r) in example::residuals(&PAPER_INPUTS, &s) {
        assert!(r.abs() <= RESIDUAL_BOUND, "{name}: {r}");
    }
}

#[test]
fn with_the_papers_phi_t_the_first_pair_is_the_papers() {
    // φt = 26.3 mV (about 32 °C) reproduces α1 = 16.9 and i_f1 = 0.808 to three digits
    let inp = Inputs { temp_c: 32.05, ..PAPER_INPUTS };
    let s = example::solve(&inp).unwrap();
    assert!((s.alpha1 - 16.9).abs() < 0.05 && (s.if1 - 0.808).abs() < 0.001, "{s:?}");
}

#[test]
fn a_residual_just_past_its_bound_fails_and_one_at_it_passes() {
    let at = [("eq. (x)", RESIDUAL_BOUND), ("eq. (y)", -RESIDUAL_BOUND)];
    assert!(example::gate(&at, RESIDUAL_BOUND).is_ok());
    for r in [RESIDUAL_BOUND * 1.000001, -RESIDUAL_BOUND * 1.000001] {
        let e = example::gate(&[("eq. (4)", 0.0), ("eq. (9)", r)], RESIDUAL_BOUND).unwrap_err();
        assert!(format!("{e}").contains("eq. (9)") && format!("{e}").contains("past its bound"), "{e}");
    }
}

#[test]
fn a_nan_or_infinite_residual_fails() {
    for r in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        assert!(example::gate(&[("eq. (12)", r)], RESIDUAL_BOUND).is_err(), "{r}");
    }
}

#[test]
fn a_wrong_solution_is_caught_by_the_charge_form() {
    // the residuals do not go through uicm::f: a solution 0.1 % off in i_f1 shows
    let mut s = example::solve(&PAPER_INPUTS).unwrap();
    s.if1 *= 1.001;
    let res = example::residuals(&PAPER_INPUTS, &s);
    assert!(example::gate(&res, RESIDUAL_BOUND).is_err());
    let s = Solution { alpha1: f64::NAN, ..s };
    assert!(example::gate(&example::residuals(&PAPER_INPUTS, &s), RESIDUAL_BOUND).is_err());
}

#[test]
fn the_charge_form_equals_f() {
    for &i in &[1e-3, 0.808, 3.0, 8.0, 100.0] {
        assert!((example::v_charge(i) - ditsize::uicm::f(i).unwrap()).abs() < 1e-12);
    }
}

#[test]
fn a_solve_without_a_root_or_past_its_count_fails() {
    // V_REF below ln α1's reach: no α1 gives F(i_f1) − F(i_f1/α1) = −1
    let inp = Inputs { vref_phit: -1.0, ..PAPER_INPUTS };
    let e = example::run(&inp).unwrap_err();
    assert!(format!("{e:#}").contains("the worked example does not hold"), "{e:#}");
    // a bracket whose function has one sign, and one that needs more than the step count
    assert!(example::bisect("x", 1.0, 2.0, |x| Ok(x + 1.0)).is_err());
    let e = example::bisect("x", 0.0, 1e300, |x| Ok(if x < 1e-300 { -1.0 } else { 1.0 })).unwrap_err();
    assert!(format!("{e}").contains("steps"), "{e}");
    // a non-finite function value fails
    assert!(example::bisect("x", -1.0, 1.0, |x| Ok(if x == 0.0 { f64::NAN } else { x })).is_err());
}
