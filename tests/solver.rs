//! The solver on the tables that `make tables` builds (build/tables/; `make
//! test` builds them first). A missing table fails, naming its make target.

use ditsize::circuit;
use ditsize::model::Tables;
use ditsize::solver::{self, Sizes, Units};
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The tables, the loop's units and the sizes of the real spec with the
/// fixed test sizing tests/cases/iref100n_sizing.toml over it.
fn setup() -> (Tables, Units, Sizes) {
    let mut s = circuit::load_checked(&root().join("specs/iref100n.toml")).unwrap();
    let units = solver::loop_units(&s).unwrap();
    let tab = solver::load_tables(&root().join("build/tables"), &s, &units).expect("build/tables (make tables)");
    let text = std::fs::read_to_string(root().join("tests/cases/iref100n_sizing.toml")).unwrap();
    ditsize::spec::apply_sizing(&mut s, "iref100n_sizing.toml", &text).unwrap();
    circuit::check(&s).unwrap();
    let sz = solver::sizes_of(&s, &tab).unwrap();
    (tab, units, sz)
}

#[test]
fn a_missing_table_names_its_make_target() {
    let e = Tables::load(&root().join("tests/cases/no_such_tables")).unwrap_err();
    assert!(format!("{e:#}").contains("params.csv") && format!("{e:#}").contains("make tables"), "{e:#}");
}

#[test]
fn the_operating_point_of_the_spec_sizing() {
    let (tab, units, sz) = setup();
    let op = solver::operating_point(&tab, &units, "tt", 27.0, &sz).unwrap();
    // ngspice reads 99.76 nA (signoff, iref/schematic); the model within 10 %
    assert!(op.i > 90e-9 && op.i < 110e-9, "{op:?}");
    assert!(op.vg > 0.7 && op.vg < 0.95 && op.x5 > 0.04 && op.x5 < 0.09, "{op:?}");
    // a non-finite size is refused, never passed on
    let bad = Sizes { w7: f64::NAN, ..sz };
    assert!(solver::operating_point(&tab, &units, "tt", 27.0, &bad).is_err());
    // a temperature outside the tables is refused
    assert!(solver::operating_point(&tab, &units, "tt", 100.0, &sz).is_err());
}

#[test]
fn the_solve_fails_one_iteration_short_of_its_count() {
    let (tab, units, sz) = setup();
    let (sol, it) = solver::solve(&tab, &units, &sz, 100e-9, 22.5, solver::MAX_ITER).unwrap();
    assert!(it >= 1);
    let i = solver::operating_point(&tab, &units, "tt", 27.0, &sol).unwrap().i;
    assert!((i / 100e-9 - 1.0).abs() < 1e-6, "{i}");
    let e = solver::solve(&tab, &units, &sz, 100e-9, 22.5, it).unwrap_err();
    assert!(format!("{e:#}").contains("iterations"), "{e:#}");
    assert!(solver::solve(&tab, &units, &sz, 100e-9, 22.5, it + 1).is_ok());
}

#[test]
fn a_singular_step_fails_just_past_each_threshold() {
    let r = [0.01, 0.02];
    // the end difference's slope in ln S7 just above and just below its floor
    let ok = [[1.0, 0.3], [0.2, solver::SINGULAR_SLOPE * 1.01]];
    assert!(solver::newton_step(r, ok).is_ok());
    let flat = [[1.0, 0.3], [0.2, solver::SINGULAR_SLOPE * 0.99]];
    let e = solver::newton_step(r, flat).unwrap_err();
    assert!(format!("{e:#}").contains("singular"), "{e:#}");
    // the slope is fine but the rows are parallel: det J = 0
    let e = solver::newton_step(r, [[1.0, 2.0], [0.5, 1.0]]).unwrap_err();
    assert!(format!("{e:#}").contains("det J"), "{e:#}");
    // a NaN in J is never a step
    assert!(solver::newton_step(r, [[f64::NAN, 0.0], [0.0, 1.0]]).is_err());
    // the step solves J dx = r
    let j = [[2.0, 1.0], [1.0, 3.0]];
    let dx = solver::newton_step([1.0, 2.0], j).unwrap();
    assert!((2.0 * dx[0] + dx[1] - 1.0).abs() < 1e-12 && (dx[0] + 3.0 * dx[1] - 2.0).abs() < 1e-12);
}

#[test]
fn the_pair_is_drawn_from_its_inversion_level() {
    // nu is 8/16 um: S = 0.5 a unit. At I_SQ = 173.7 nA and 100 nA, i_f = 2.3
    // asks S3 = 0.2503: one string of 2 units (0.25); K = 8 and k = 2 give MN4 = 16 x 0.25 / 0.5 = 8 units
    assert_eq!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 2.3, 8.0, 2.0, None).unwrap(), ((1, 2), 8));
    // i_f = 1.15 asks 0.5: one unit; MN4 16 units
    assert_eq!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 1.15, 8.0, 2.0, None).unwrap(), ((1, 1), 16));
    // i_f = 0.29 asks 2.0: four units in parallel
    assert_eq!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 0.29, 8.0, 2.0, None).unwrap(), ((4, 1), 64));
    // K = 7, k = 2 with S3 = 1 of 2 units: MN4 = 7 units; K = 7.5 gives 7.5, not whole
    assert_eq!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 2.3, 7.0, 2.0, None).unwrap(), ((1, 2), 7));
    let e = solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 2.3, 7.5, 2.0, None).unwrap_err();
    assert!(format!("{e:#}").contains("whole"), "{e:#}");
    for bad in [f64::NAN, 0.0, -1.0] {
        assert!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, bad, 8.0, 2.0, None).is_err());
    }
    // the area set by the spec: 8 units at i_f = 2.3 are two strings of 4 (S3 = 0.25), MN4 still 8;
    // 9 units cannot be m x n with n in 1, 2, 4 and m at most 8
    assert_eq!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 2.3, 8.0, 2.0, Some(8)).unwrap(), ((2, 4), 8));
    assert_eq!(solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 2.3, 8.0, 2.0, Some(2)).unwrap(), ((1, 2), 8));
    let e = solver::draw_pair(173.7e-9, 8.0, 16.0, 100e-9, 2.3, 8.0, 2.0, Some(9)).unwrap_err();
    assert!(format!("{e:#}").contains("pair_units = 9"), "{e:#}");
}

// The series counts the solver draws are the strings tables/units.sh lists:
// each string the solver may read is measured, from the spec alone.
#[test]
fn the_tables_list_every_string_the_solver_draws() {
    let out = std::env::temp_dir().join(format!("ditsize-units-{}.txt", std::process::id()));
    let st = std::process::Command::new("sh")
        .current_dir(root())
        .args(["tables/units.sh", out.to_str().unwrap(), "specs/iref100n.toml"])
        .status()
        .unwrap();
    assert!(st.success());
    let text = std::fs::read_to_string(&out).unwrap();
    std::fs::remove_file(&out).unwrap();
    let s = circuit::load_checked(&root().join("specs/iref100n.toml")).unwrap();
    let sv = s.solver.as_ref().unwrap();
    let names: Vec<&str> = text.lines().filter(|l| !l.starts_with('#')).map(|l| l.split_whitespace().next().unwrap()).collect();
    for k in solver::BIAS_SERIES {
        assert!(names.contains(&solver::string_name(&sv.bias, k).as_str()), "{} not tabled: {names:?}", solver::string_name(&sv.bias, k));
    }
    for k in solver::PAIR_SERIES.into_iter().filter(|&k| k > 1) {
        assert!(names.contains(&solver::string_name(&sv.pair, k).as_str()), "{names:?}");
    }
    // and no longer string of MN7 than the solver draws
    let longest = names.iter().filter_map(|n| n.strip_prefix(&format!("{}_s", sv.bias))).map(|k| k.parse::<u32>().unwrap()).max().unwrap();
    assert_eq!(longest, *solver::BIAS_SERIES.end());
}

#[test]
fn a_device_just_out_of_its_region_fails() {
    use ditsize::regions::Region;
    let m = |dev: &'static str, margin: f64| (solver::Margin { dev, region: Region::Saturation, vds: 0.2, i_f: 1.0, margin }, "tt, 85 C".to_string());
    assert!(solver::check_regions(&[m("MN1", 1e-6), m("MN2", 0.05)]).is_ok());
    for order in [[m("MN1", -1e-6), m("MN2", 0.05)], [m("MN2", 0.05), m("MN1", -1e-6)]] {
        let e = solver::check_regions(&order).unwrap_err();
        assert!(format!("{e:#}").contains("MN1") && !format!("{e:#}").contains("MN2"), "{e:#}");
    }
    assert!(solver::check_regions(&[m("MN1", 0.0)]).is_err());
    assert!(solver::check_regions(&[m("MN1", f64::NAN)]).is_err());
}

// The centred test sizing: every predicted margin positive at 1.62 V, -40 and
// 85 C, and Idd at 85 C near signoff's 412..476 nA (schematic, this sizing).
#[test]
fn the_margins_and_the_supply_current_of_the_test_sizing() {
    let (tab, units, sz) = setup();
    let mut s = circuit::load_checked(&root().join("specs/iref100n.toml")).unwrap();
    let text = std::fs::read_to_string(root().join("tests/cases/iref100n_sizing.toml")).unwrap();
    ditsize::spec::apply_sizing(&mut s, "iref100n_sizing.toml", &text).unwrap();
    let aux = solver::aux_of(&s).unwrap();
    for c in ditsize::tables::CORNERS {
        for t in [-40.0, 85.0] {
            let ms = solver::margins(&tab, &units, &sz, &aux, c, t, 1.62).unwrap();
            assert_eq!(ms.len(), 12);
            assert!(ms.iter().all(|m| m.margin > 0.0), "{c} {t}: {ms:?}");
        }
        let (idd, ms1) = solver::idd(&tab, &units, &sz, &aux, c, 85.0, 1.8).unwrap();
        assert!(idd > 380e-9 && idd < 500e-9 && ms1 > 20e-9 && ms1 < 45e-9, "{c}: {idd} {ms1}");
    }
}

#[test]
fn the_drawing_of_least_predicted_tc_is_picked_in_either_order() {
    let (_, _, sz) = setup();
    let d = |m7: u32, n7: u32, worst: f64| solver::Drawn { m7, n7, s7: 0.1, l_nr: 12.8, worst, sizes: sz };
    for v in [vec![d(2, 7, 256.0), d(1, 4, 283.0)], vec![d(1, 4, 283.0), d(2, 7, 256.0)]] {
        assert_eq!(solver::pick(&v).unwrap().worst, 256.0);
    }
    // on a tie the drawing of more units, in either order
    for v in [vec![d(1, 4, 256.0), d(2, 7, 256.0)], vec![d(2, 7, 256.0), d(1, 4, 256.0)]] {
        assert_eq!((solver::pick(&v).unwrap().m7, solver::pick(&v).unwrap().n7), (2, 7));
    }
    // nothing to pick from fails
    assert!(solver::pick(&[]).is_err());
}
