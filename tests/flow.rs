//! A second spec, tests/cases/iref150n.toml, through the flow on the built tables.

use ditsize::layout::check;
use ditsize::{predict, solver, spec};
use std::path::{Path, PathBuf};
use std::process::Command;

const BLOCK: &str = "iref150n";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Runs one stage; its output, or a panic naming the stage and its output.
fn run(what: &str, cmd: &mut Command) -> String {
    let out = cmd.output().unwrap_or_else(|e| panic!("{what}: cannot run ({e}); the flow needs it on the PATH"));
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{what} failed:\n{text}");
    text
}

fn ditsize(build: &Path, args: &[&str]) -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_ditsize"));
    c.current_dir(root()).arg("--build").arg(build).args(args);
    c
}

/// The run folder, empty, with the built tables linked in.
fn run_folder() -> PathBuf {
    let tables = root().join("build/tables");
    for f in ["params.csv", "gmid_nfet.csv", "gmid_pfet.csv", "mismatch.csv"] {
        assert!(tables.join(f).is_file(), "{} is missing (make tables builds it)", tables.join(f).display());
    }
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("flow-iref150n");
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    std::os::unix::fs::symlink(&tables, dir.join("tables")).unwrap();
    dir
}

/// Every file under `dir` (the tables' link left out).
fn files(dir: &Path) -> Vec<PathBuf> {
    let mut out = Vec::new();
    for e in std::fs::read_dir(dir).unwrap() {
        let p = e.unwrap().path();
        if p.file_name().is_some_and(|n| n == "tables") && p.parent() == Some(dir) {
            continue;
        }
        if p.is_dir() {
            out.extend(files(&p));
        } else {
            out.push(p);
        }
    }
    out
}

/// The centring op's Iref (A) in the sizing report: its line
/// `Iref X nA (ngspice) against ...`.
fn centring_iref(report: &str) -> f64 {
    let line = report
        .lines()
        .find(|l| l.starts_with("Iref ") && l.contains(" nA (ngspice) against "))
        .unwrap_or_else(|| panic!("the report holds no centring op:\n{report}"));
    let word = line.split_whitespace().nth(1).unwrap();
    word.parse::<f64>().unwrap_or_else(|_| panic!("an unparsed line: {line}")) * 1e-9
}

#[test]
fn the_150na_spec_goes_through_the_flow_under_its_own_name() {
    let build = run_folder();
    let spec_file = "tests/cases/iref150n.toml";
    let sizing = build.join(BLOCK).join("sizing.toml");
    let sizing_arg = sizing.to_str().unwrap();

    // solve, centre, netlist
    run("ditsize solve", &mut ditsize(&build, &["solve", spec_file]));
    run("ditsize centre", &mut ditsize(&build, &["centre", spec_file]));
    run("ditsize netlist", &mut ditsize(&build, &["netlist", spec_file, "--sizing", sizing_arg]));

    // the unit transistors, drawn by Magic into the run folder
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let rc = format!("{pdk}/sky130A/libs.tech/magic/sky130A.magicrc");
    run(
        "magic magic/units.tcl",
        Command::new("magic")
            .current_dir(root())
            .args(["-dnull", "-noconsole", "-rcfile", &rc, "magic/units.tcl"])
            .env("DITSIZE_BLOCK", BLOCK)
            .env("DITSIZE_BUILD", &build)
            .stdin(std::process::Stdio::null()),
    );

    // tile, assemble, the layout check
    run("ditsize tile", &mut ditsize(&build, &["tile", spec_file, "--sizing", sizing_arg]));
    run("ditsize assemble", &mut ditsize(&build, &["assemble", spec_file]));
    let parts = ["pmir", "start", "ptat", "sc"];
    let mut gds: Vec<PathBuf> = parts.iter().map(|p| build.join("gds").join(format!("{BLOCK}_{p}.gds"))).collect();
    gds.push(build.join("gds").join(format!("{BLOCK}.gds")));
    let mut layout = Vec::new();
    for g in &gds {
        let lines = check::check_file(g).unwrap_or_else(|e| panic!("{}: the layout check fails: {e:#}", g.display()));
        layout.extend(lines);
    }
    let mut args = vec!["check-layout".to_string()];
    args.extend(gds.iter().map(|g| g.display().to_string()));
    let cli = run("ditsize check-layout", Command::new(env!("CARGO_BIN_EXE_ditsize")).args(&args));
    for l in &layout {
        assert!(cli.contains(&format!("layout check: {l}")), "the command and the library disagree on `{l}`:\n{cli}");
    }
    assert_eq!(layout.len(), gds.len());
    assert!(layout[4].starts_with(&format!("{BLOCK}: ")), "{layout:?}");

    // the centring op, and a second op of the netlister's netlist
    let report_path = build.join("views").join(BLOCK).join(format!("{BLOCK}-sizing.md"));
    let report = std::fs::read_to_string(&report_path).unwrap();
    assert!(report.contains(&format!("# {BLOCK}: the sizing")), "the report's title");
    let centred = centring_iref(&report);
    assert!((centred / 150e-9 - 1.0).abs() <= 0.10, "the centring op reads {:.2} nA, not 150 nA within 10 %", centred * 1e9);
    let mut s = spec::load(&root().join(spec_file)).unwrap();
    spec::apply_sizing(&mut s, sizing_arg, &std::fs::read_to_string(&sizing).unwrap()).unwrap();
    let units = solver::loop_units(&s).unwrap();
    let tab = solver::load_tables(&build.join("tables"), &s, &units).unwrap();
    let guess = solver::operating_point(&tab, &units, "tt", 27.0, &solver::sizes_of(&s, &tab).unwrap()).unwrap();
    let lvs = build.join("views").join(BLOCK).join(format!("{BLOCK}.spice"));
    let (again, nodes) = predict::op_nodes(&build.join("second-op"), &lvs, BLOCK, s.vdd_v, 27.0, &guess).unwrap();
    assert!((again / centred - 1.0).abs() < 2e-3, "the netlister's netlist reads {:.3} nA, the centring op {:.3} nA", again * 1e9, centred * 1e9);

    // every name the run left is the spec's
    for f in files(&build) {
        let name = f.strip_prefix(&build).unwrap().display().to_string();
        assert!(!name.contains("iref100n"), "{name}");
        if ["spice", "lef", "grid", "md", "toml", "txt", "sp"].iter().any(|x| f.extension().is_some_and(|e| e == *x)) {
            let text = std::fs::read_to_string(&f).unwrap();
            assert!(!text.contains("iref100n"), "{name} names iref100n");
        }
    }
    let netlist = std::fs::read_to_string(&lvs).unwrap();
    for p in parts {
        assert!(netlist.contains(&format!(".subckt {BLOCK}_{p} ")), "no cell {BLOCK}_{p} in the netlist");
    }
    assert!(netlist.contains(&format!(".subckt {BLOCK} VDD VSS IOUT")));
    let top = std::fs::read(build.join("gds").join(format!("{BLOCK}.gds"))).unwrap();
    let top = String::from_utf8_lossy(&top);
    assert!(!top.contains("iref100n") && !top.contains("ditsize_unit"), "a structure of the top cell is not named after {BLOCK}");
    assert!(top.contains(&format!("{BLOCK}_unit_nr")));

    // the figures, printed, not signed off
    let sized = std::fs::read_to_string(&sizing).unwrap();
    println!("{BLOCK}: the sizing ({}):\n{}", sizing.display(), sized.lines().skip(1).collect::<Vec<_>>().join("\n"));
    println!("{BLOCK}: centring op Iref {:.2} nA; the netlister's netlist {:.2} nA, Idd {:.1} nA at tt, 27 C, {} V", centred * 1e9, again * 1e9, predict::node(&nodes, "idd").unwrap() * 1e9, s.vdd_v);
    for l in &layout {
        println!("{BLOCK}: layout check: {l}");
    }
}
