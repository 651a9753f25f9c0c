//! The Verilog-A model's fit and its check against the netlist.

use ditsize::characterise::*;
use ditsize::tables::TEMPS;
use std::path::Path;
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A grid drawn from a known polynomial in (t, v).
fn grid(f: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
    SUPPLIES
        .iter()
        .map(|vdd| TEMPS.iter().map(|temp| f((temp - T_MID) / T_HALF, (vdd - V_MID) / V_HALF)).collect())
        .collect()
}

// FIT

#[test]
fn the_lowest_order_that_fits_is_chosen_in_either_variable() {
    let steep_in_t = grid(|t, v| 100e-9 * (1.0 + 0.02 * t + 0.01 * t * t - 0.004 * t * t * t + 3e-4 * v));
    let (p, r) = fit_by_residual(&steep_in_t).unwrap();
    assert_eq!((p.t_order(), p.v_order()), (3, 1), "residual {r:e}");
    let steep_in_v = grid(|t, v| 100e-9 * (1.0 + 0.02 * t + 3e-3 * v - 1e-3 * v * v));
    let (p, r) = fit_by_residual(&steep_in_v).unwrap();
    assert_eq!((p.t_order(), p.v_order()), (1, 2), "residual {r:e}");
    assert!(r < 1e-12);
    assert!((p.eval(85.0, 1.98) / (100e-9 * (1.0 + 0.02 + 3e-3 - 1e-3)) - 1.0).abs() < 1e-12);
}

#[test]
fn a_grid_no_order_reaches_fails() {
    // an alternating ripple of 1e-4 at every other temperature: no order up to 7 in 11 points follows it
    let jagged = grid(|t, _| 100e-9 * (1.0 + if ((t * T_HALF + T_MID + 40.0) / 12.5).round() as i64 % 2 == 0 { 1e-4 } else { 0.0 }));
    let e = fit_by_residual(&jagged).unwrap_err();
    assert!(format!("{e:#}").contains("no fit up to order"), "{e:#}");
}

#[test]
fn the_model_holds_the_box_edges_outside_it() {
    let g = grid(|t, v| 100e-9 * (1.0 + 0.02 * t + 3e-3 * v));
    let (p, _) = fit_by_residual(&g).unwrap();
    assert_eq!(p.eval(120.0, 2.2), p.eval(85.0, 1.98));
    assert_eq!(p.eval(-55.0, 1.2), p.eval(-40.0, 1.62));
}

#[test]
fn the_output_fit_recovers_a_knee_and_slope() {
    let out = Output { knee: 0.05, slope: 2e-4 };
    let vout: Vec<f64> = (0..V_OUT_POINTS).map(|k| k as f64 * V_OUT_STEP).collect();
    let iout: Vec<f64> = vout.iter().map(|v| 100e-9 * out.factor(*v)).collect();
    let fit = fit_output(&vout, &iout).unwrap();
    assert!((fit.knee / 0.05 - 1.0).abs() < 1e-4, "{fit:?}");
    assert!((fit.slope / 2e-4 - 1.0).abs() < 1e-6, "{fit:?}");
    let dead: Vec<f64> = vout.iter().map(|_| 0.0).collect();
    assert!(fit_output(&vout, &dead).is_err());
}

/// The committed model at 85 C and 1.98 V, worked from its printed
/// coefficients: there t = (85 - 22.5) / 62.5 = 1 and v = (1.98 - 1.8) / 0.18 = 1,
/// so Iref is the plain sum of the fourteen IREF_ij:
///   IREF_i0: 99.936007691 + 1.071184058 + 1.808055888 - 0.948899077
///            + 0.331092034 - 0.018775805 + 0.085182051 = 102.263846840 nA
///   IREF_i1: 0.030591280 - 0.007773819 + 0.003932752 - 0.001336543
///            + 0.000431975 - 0.000197754 + 0.000073424 = 0.025721315 nA
///   Iref(85 C, 1.98 V) = 102.289568 nA; and at V(IOUT) = 0.9 V the output
///   factor is tanh(0.9 / 0.0473) = 1 to 16 digits.
/// The extracted netlist gives 102.2891 nA there (make model-check).
#[test]
fn one_point_of_the_committed_model_by_hand() {
    let va = std::fs::read_to_string(root().join("views/iref100n/iref100n.va")).expect("views/iref100n/iref100n.va (make views)");
    let sum: f64 = va
        .lines()
        .filter_map(|l| l.trim().strip_prefix("parameter real IREF_"))
        .map(|l| l.split('=').nth(1).unwrap().trim().trim_end_matches(';').parse::<f64>().unwrap())
        .sum();
    assert!((sum * 1e9 - 102.289568).abs() < 1e-5, "{} nA", sum * 1e9);
    assert!((sum * 1e9 / 102.2891 - 1.0).abs() < RESIDUAL_LIMIT);
}

// FIGURES

#[test]
fn box_tc_and_line_as_the_benches_define_them() {
    let mut tc = vec![100.0; 11];
    tc[3] = 99.0;
    tc[10] = 101.5;
    let mean = (100.0 * 9.0 + 99.0 + 101.5) / 11.0;
    assert!((box_tc(&tc).unwrap() - 2.5 / (mean * 125.0) * 1e6).abs() < 1e-9);
    let line: Vec<f64> = (0..LINE_POINTS).map(|k| 100.0 + 0.01 * k as f64).collect();
    assert!((line_sensitivity(&line).unwrap() - 0.18 / (100.09 * 0.36) * 100.0).abs() < 1e-9);
    assert!(box_tc(&tc[..10]).is_err());
    assert!(line_sensitivity(&line[..18]).is_err());
}

// CHECK

fn point(model: f64) -> Point {
    Point { name: "Iref".into(), model, netlist: 1.0 }
}

#[test]
fn points_just_past_two_percent_fail_either_way() {
    assert!(hold_points(&[point(1.0199)]).is_ok());
    assert!(hold_points(&[point(0.9801)]).is_ok());
    assert!(hold_points(&[point(1.0201)]).is_err());
    assert!(hold_points(&[point(0.9799)]).is_err());
    assert!(hold_points(&[point(1.0), point(1.0201)]).is_err());
    assert!(hold_points(&[point(1.0201), point(1.0)]).is_err());
    assert!(hold_points(&[point(f64::NAN)]).is_err());
    assert!(hold_points(&[]).is_err());
}

#[test]
fn figures_just_past_ten_percent_fail_either_way() {
    assert!(hold_figure("tc", 109.9, 100.0).is_ok());
    assert!(hold_figure("tc", 90.1, 100.0).is_ok());
    assert!(hold_figure("tc", 110.1, 100.0).is_err());
    assert!(hold_figure("tc", 89.9, 100.0).is_err());
    assert!(hold_figure("tc", 100.0, 0.0).is_err());
}

#[test]
fn signoff_values_are_read_by_row_and_place() {
    let csv = "row,where,value,unit,netlist\ntc,tt,195.372,ppm/C,layout\ntc,ss,204.52,ppm/C,layout\nline,tt,0.167311,%/V,layout\n";
    assert_eq!(signoff_value(csv, "tc", "tt").unwrap(), 195.372);
    assert_eq!(signoff_value(csv, "line", "tt").unwrap(), 0.167311);
    assert!(signoff_value(csv, "line", "ss").is_err());
    assert!(signoff_value(&format!("{csv}tc,tt,195.4,ppm/C,layout\n"), "tc", "tt").is_err());
    assert!(signoff_value("row,where,value,unit,netlist\ntc,tt,abc,ppm/C,layout\n", "tc", "tt").is_err());
    assert!(signoff_value("tc,tt,195.372\n", "tc", "tt").is_err());
    assert!(signoff_value("", "tc", "tt").is_err());
}

// SWEEP FILES

fn files() -> (String, String, String) {
    let mut grid = String::new();
    for v in SUPPLIES {
        for t in TEMPS {
            grid += &format!("{t:.10e} {v:.10e} 1.0e-07 4.3e-07\n");
        }
    }
    let output: String = (0..V_OUT_POINTS).map(|k| format!("{:.10e} 1.0e-07\n", k as f64 * V_OUT_STEP)).collect();
    let line: String = (0..LINE_POINTS).map(|k| format!("{:.10e} 1.0e-07\n", 1.62 + 0.02 * k as f64)).collect();
    (grid, output, line)
}

#[test]
fn sweep_files_read_whole_or_fail() {
    let (g, o, l) = files();
    let s = parse(&g, &o, &l).unwrap();
    assert_eq!(s.iref.len(), SUPPLIES.len());
    let short: String = g.lines().skip(1).map(|x| format!("{x}\n")).collect();
    assert!(parse(&short, &o, &l).is_err());
    assert!(parse(&g.replacen("1.0e-07", "1.0e-O7", 1), &o, &l).is_err());
    assert!(parse(&g.replacen("1.0e-07", "1.0e-12", 1), &o, &l).is_err());
    assert!(parse(&g, &o.replacen("1.0e-07", "nan", 1), &l).is_err());
    assert!(parse(&g, &o, "").is_err());
    let swapped: String = g.lines().rev().map(|x| format!("{x}\n")).collect();
    assert!(parse(&swapped, &o, &l).is_err());
}

// COMMAND

fn model_check(netlist: &str, va: &str, values: &str) -> (bool, String) {
    let out = Command::new(root().join("target/release/ditsize"))
        .current_dir(root())
        .args(["--build", env!("CARGO_TARGET_TMPDIR"), "model-check", "specs/iref100n.toml", "--netlist", netlist, "--va", va, "--values", values])
        .output()
        .expect("the built ditsize (make bin)");
    (out.status.success(), String::from_utf8_lossy(&out.stderr).to_string())
}

#[test]
fn a_missing_model_or_netlist_fails() {
    let (ok, err) = model_check("views/iref100n/iref100n.spice", "tests/cases/missing.va", "tests/cases/values_tt.csv");
    assert!(!ok && err.contains("no model"), "{err}");
    let (ok, err) = model_check("tests/cases/missing.spice", "views/iref100n/iref100n.va", "tests/cases/values_tt.csv");
    assert!(!ok && err.contains("no netlist"), "{err}");
    let (ok, err) = model_check("views/iref100n/iref100n.spice", "views/iref100n/iref100n.va", "tests/cases/missing.csv");
    assert!(!ok && err.contains("no signoff figures"), "{err}");
    let (ok, err) = model_check("views/iref100n/iref100n.spice", "tests/cases/iref100n_garbled.va", "tests/cases/values_tt.csv");
    assert!(!ok && err.contains("openvaf did not compile"), "{err}");
}
