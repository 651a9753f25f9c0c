//! The solver on the tables that `make tables` builds (build/tables/; `make
//! test` builds them first). A missing table fails, naming its make target.

use ditsize::circuit;
use ditsize::model::Tables;
use ditsize::solver::{self, Sizes, Units};
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn setup() -> (Tables, Units, Sizes) {
    let s = circuit::load_checked(&root().join("specs/iref100n.toml")).unwrap();
    let units = solver::loop_units(&s);
    let tab = solver::load_tables(&root().join("build/tables"), &s, &units).expect("build/tables (make tables)");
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
