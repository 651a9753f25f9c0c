//! The TC study's pure parts: the bowl fit, the candidate list and the ranking.

use ditsize::solver::Sizes;
use ditsize::study::{self, Candidate, Outcome};
use ditsize::tables::TEMPS;

#[test]
fn the_bowl_of_a_parabola_is_its_curvature() {
    // ln y = 0.01 + 2e-4 (T - 22.5) + 7.8e-6 (T - 22.5)^2: the fit returns
    // c = 7.8e-6 and b = 2e-4; the floor is 7.8e-6 x 62.5^2 / 125 x 1e6 = 243.75 ppm/C
    let y: Vec<f64> = TEMPS.iter().map(|t| (0.01 + 2e-4 * (t - 22.5) + 7.8e-6 * (t - 22.5).powi(2)).exp()).collect();
    let b = study::bowl(&y).unwrap();
    assert!((b.c2 - 7.8e-6).abs() < 1e-12, "{b:?}");
    assert!((b.b1 - 2e-4).abs() < 1e-10, "{b:?}");
    assert!((b.floor_ppm - 243.75).abs() < 1e-6, "{b:?}");
    // a cap (the bowl upside down) has a negative curvature
    let cap: Vec<f64> = y.iter().map(|v| 1.0 / v).collect();
    assert!((study::bowl(&cap).unwrap().c2 + 7.8e-6).abs() < 1e-12);
}

#[test]
fn a_garbled_curve_has_no_bowl() {
    let mut y = vec![1.0; TEMPS.len()];
    assert!(study::bowl(&y[1..]).is_err());
    y[3] = f64::NAN;
    assert!(study::bowl(&y).is_err());
    y[3] = 0.0;
    assert!(study::bowl(&y).is_err());
    y[3] = -1.0;
    assert!(study::bowl(&y).is_err());
}

#[test]
fn the_candidate_list_is_fixed() {
    let c = study::candidates(3);
    assert_eq!(c.len(), 108);
    assert_eq!(c, study::candidates(3));
    assert_eq!(c[0], Candidate { m3: 1, n3: 2, ratio: 4.0, m5: 4, m6: 1, t_null: 10.0, bias: 0 });
    assert_eq!(study::candidates(1).len(), 36);
}

fn outcome(tc: [f64; 5], draw_err: f64) -> Outcome {
    let sizes = Sizes { k: 2.0, m1: 1, m2: 4, m3: 1, n3: 2, m4: 8, m5: 4, n5: 6, m6: 2, n6: 10, scale: 1.0, m7: 2, n7: 7, w7: 1.0 };
    let cand = study::candidates(1)[0];
    Outcome { cand, sizes, i_f3: 2.3, s7: 0.14, draw_err, tc: tc.to_vec() }
}

#[test]
fn the_ranking_takes_the_least_worst_of_the_chosen_corners() {
    // CORNERS = tt, ss, ff, sf, fs; fs, the corner kept out of the choice, never counts
    assert_eq!(study::HELD_OUT, "fs");
    let a = outcome([100.0, 120.0, 90.0, 110.0, 500.0], 0.0);
    let b = outcome([100.0, 130.0, 90.0, 110.0, 10.0], 0.0);
    assert_eq!(a.worst_chosen(), 120.0);
    for v in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        let r = study::rank(v);
        assert_eq!(r[0].worst_chosen(), 120.0);
        assert_eq!(r[1].worst_chosen(), 130.0);
    }
    // a drawable candidate ranks before a better one that cannot be drawn; just past the tolerance counts as not drawable
    let c = outcome([50.0, 50.0, 50.0, 50.0, 50.0], study::DRAW_TOL * 1.001);
    let d = outcome([60.0, 60.0, 60.0, 60.0, 60.0], study::DRAW_TOL);
    for v in [vec![c.clone(), d.clone()], vec![d.clone(), c.clone()]] {
        let r = study::rank(v);
        assert_eq!(r[0].worst_chosen(), 60.0);
    }
}

#[test]
fn an_untrusted_strength_ranks_after_a_trusted_one() {
    let mut a = outcome([50.0; 5], 0.0);
    a.sizes.scale = study::TRUSTED.0 * 0.999;
    let mut b = outcome([80.0; 5], 0.0);
    b.sizes.scale = study::TRUSTED.0;
    let mut c = outcome([70.0; 5], 0.0);
    c.sizes.scale = study::TRUSTED.1 * 1.001;
    for v in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()]] {
        let r = study::rank(v);
        assert_eq!(r.iter().map(|o| o.worst_chosen()).collect::<Vec<_>>(), vec![80.0, 50.0, 70.0]);
    }
}
