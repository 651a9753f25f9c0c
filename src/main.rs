//! The command line of ditsize; every stage is a subcommand and reads only
//! what the stage before it wrote.

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use ditsize::circuit::{self, ARRAYS, COLUMN, PORTS, RAILS};
use ditsize::files::{step, write_atomic};
use ditsize::layout::geom::Rect;
use ditsize::layout::{assembly, check, compact, gds, lef, tiler, units};
use ditsize::{budget, delay, example, extraction, model, netlist, predict, solver, spec, study, symbol};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "ditsize", version, about = "Sizes and builds a resistorless nA current reference on SKY130")]
struct Cli {
    /// build folder
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Write the schematic/LVS netlist, the ngspice netlist and the unit list
    Netlist {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// the solver's sizing over the spec's (build/NAME/sizing.toml, `ditsize centre`)
        #[arg(long)]
        sizing: Option<PathBuf>,
    },
    /// Tile the arrays from the unit GDS (build/NAME/units/): build/gds/CELL.gds and build/views/NAME/CELL.lef
    Tile {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// the solver's sizing over the spec's
        #[arg(long)]
        sizing: Option<PathBuf>,
    },
    /// Assemble the top cell from the built cells (build/gds/CELL.gds and their LEF):
    /// build/gds/NAME.gds and build/views/NAME/NAME.lef
    Assemble {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
    },
    /// Check that every device group of a GDS sits in a closed guard ring with its dummies
    CheckLayout {
        #[arg(required = true)]
        gds: Vec<PathBuf>,
    },
    /// Extract I_SQ, n, V_T0 and gm/ID against i_f from the table sweeps, and sigma(dVGS) against
    /// i_f from the mismatch runs: build/tables/*.csv
    Tables {
        /// folder of the sweeps' raw output (one subfolder a flavour and corner)
        #[arg(long, default_value = "build/tables/runs")]
        runs: PathBuf,
        /// folder of the mismatch runs' raw output (one subfolder a flavour)
        #[arg(long, default_value = "build/tables/mismatch")]
        mismatch: PathBuf,
    },
    /// Rerun the worked example of Bolzan et al., section III-B; exit 1 unless every residual holds
    Example,
    /// Predict Iref(T) of the spec's sizing in the table model, and solve the triode scale and S7
    Solve {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
    },
    /// Hold the model's Iref(T) against an ngspice sweep, at the sizing and with S7 x 1.3
    Predict {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// the sizing over the spec's
        #[arg(long)]
        sizing: Option<PathBuf>,
    },
    /// The TC study: the factors of Iref(T) at the sizing, and the search over the spec's choices
    /// (build/NAME/tc-study.md; docs/tc-study.md is its committed copy)
    Study {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// the sizing the decomposition reads
        #[arg(long)]
        sizing: PathBuf,
        /// worker threads of the search (the result does not depend on it)
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
    /// The mismatch budget of the sizing (build/NAME/mismatch.md), held against signoff's Monte Carlo
    Budget {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        #[arg(long)]
        sizing: PathBuf,
        /// the log of `signoff sim CONFIG op --schematic --samples N` to hold the budget against
        #[arg(long)]
        mc: PathBuf,
        /// the --out folder of `signoff sim CONFIG tc --schematic --samples N` to hold the TC budget against
        #[arg(long)]
        mc_tc: PathBuf,
    },
    /// The block's xschem symbol, with the ports of its LVS netlist (build/views/NAME/NAME.spice):
    /// build/views/NAME/NAME.sym
    Symbol {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
    },
    /// Fit the block's Verilog-A model to ngspice sweeps of a netlist of it at tt (Iref and Idd over
    /// -40..85 C and 1.62..1.98 V, Iref over V(IOUT)): build/views/NAME/NAME.va
    Characterise {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// the netlist the model is fitted to: signoff's extraction of the top cell, or the
        /// schematic netlist while the block is not laid out
        #[arg(long)]
        netlist: PathBuf,
    },
    /// Compile the Verilog-A model (openvaf) and hold it against the netlist: Iref and Idd within
    /// 2 % at the corners and centre of the box and Iref at V(IOUT) = 0.3 V, the box TC and line
    /// sensitivity within 10 % of signoff's figures at tt
    ModelCheck {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        #[arg(long)]
        netlist: PathBuf,
        /// the model (build/views/NAME/NAME.va)
        #[arg(long)]
        va: PathBuf,
        /// signoff's spec/values.csv of the last whole run
        #[arg(long)]
        values: PathBuf,
    },
    /// One ngspice op of the solver's sizing at tt, 27 C; re-solves once with the measured ratio:
    /// build/NAME/sizing.toml and the report build/views/NAME/NAME-sizing.md
    Centre {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
    },
    /// One op at tt, 27 C on the top cell's R/C and C extractions (`signoff extract`); exit 1 unless
    /// Iref and Idd agree within 1 %
    RcCheck {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// the R/C-extracted netlist of the top cell
        #[arg(long)]
        rc: PathBuf,
        /// the C-extracted netlist of the top cell
        #[arg(long)]
        c: PathBuf,
    },
    /// The datasheet docs/NAME-datasheet.md and its plots from the last whole sign-off run
    /// (build/signoff/NAME/report.json and spec/values.csv)
    Datasheet {
        #[arg(default_value = "specs/iref100n.toml")]
        spec: PathBuf,
        /// folder of the page and its plots
        #[arg(long, default_value = "docs")]
        out: PathBuf,
        /// regenerate into this folder and hold the committed page and plots against it
        #[arg(long)]
        check: Option<PathBuf>,
    },
    /// Gather the capacitance runs (build/tables/cap/) into build/tables/cap.csv
    CapTables {
        /// folder of the capacitance runs (one subfolder a flavour and corner)
        #[arg(long, default_value = "build/tables/cap")]
        runs: PathBuf,
    },
    /// Hold the delay model against benches/delay.sp as `signoff sim` printed it or a sign-off
    /// run left it; exit 1 unless the delay at tt, 27 C is within 15 %
    DelayPredict {
        #[arg(default_value = "specs/delay_stage.toml")]
        spec: PathBuf,
        #[arg(long)]
        sizing: PathBuf,
        /// the output of `signoff sim CONFIG delay`, one file or more
        #[arg(long, required_unless_present = "runs")]
        sim: Vec<PathBuf>,
        /// a sign-off run's folder of the delay bench (build/signoff/NAME/spec/delay)
        #[arg(long, conflicts_with = "sim")]
        runs: Option<PathBuf>,
        /// the stage's netlist from `signoff extract`: its wiring goes into the model
        #[arg(long)]
        extracted: Option<PathBuf>,
    },
    /// Refit a delay stage's load to the wiring of its extracted netlist, N kept as drawn
    Resize {
        #[arg(default_value = "specs/delay_stage.toml")]
        spec: PathBuf,
        /// the sizing the layout was drawn from
        #[arg(long)]
        sizing: PathBuf,
        /// the stage's netlist from `signoff extract`
        #[arg(long)]
        extracted: PathBuf,
        /// the output of `signoff sim CONFIG delay --corner tt --at temp=27` on those cells
        #[arg(long)]
        sim: PathBuf,
        /// the refitted sizing, in the form of solve.toml
        #[arg(long)]
        out: PathBuf,
        /// a markdown table to add this pass's row to
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Hold the five-stage ring's frequency against 1/(10 tpd) of the delay bench; exit 1 unless
    /// they agree within 10 % at tt, 27 C
    RingCheck {
        /// the output of `signoff sim CONFIG ring --at temp=...`
        #[arg(long)]
        ring: PathBuf,
        /// the output of `signoff sim CONFIG delay --at temp=...` at the same points
        #[arg(long)]
        delay: PathBuf,
    },
}

fn load(spec_path: &Path) -> Result<spec::Spec> {
    circuit::load_checked(spec_path)
}

/// The spec with a sizing file over it, checked against the topology.
fn load_sized(spec_path: &Path, sizing: Option<&Path>) -> Result<spec::Spec> {
    let mut s = spec::load(spec_path)?;
    if s.solver.is_some() && sizing.is_none() {
        anyhow::bail!(
            "{}: the spec leaves {} to the solver: give --sizing build/{}/sizing.toml (make solve)",
            spec_path.display(),
            circuit::SOLVER_DEVICES.join(", "),
            s.name
        );
    }
    if let Some(p) = sizing {
        let text = std::fs::read_to_string(p).with_context(|| format!("{}: cannot read the sizing (make solve)", p.display()))?;
        spec::apply_sizing(&mut s, &p.display().to_string(), &text)?;
    }
    circuit::check(&s)?;
    Ok(s)
}

fn run_netlist(build: &Path, spec_path: &Path, sizing: Option<&Path>) -> Result<()> {
    let s = load_sized(spec_path, sizing)?;
    let cmd = match sizing {
        Some(p) => format!("ditsize netlist {} --sizing {}", spec_path.display(), p.display()),
        None => format!("ditsize netlist {}", spec_path.display()),
    };
    let views = build.join("views").join(&s.name);
    let lvs = netlist::render(&s, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: schematic and LVS netlist; do not edit"));
    let sim = netlist::render(&s, netlist::Dialect::Ngspice, &format!("* generated by `{cmd}`: ngspice netlist; do not edit"));
    let list = netlist::unit_list(&s, &format!("# generated by `{cmd}`: unit transistors for magic/units.tcl"));
    let p1 = views.join(format!("{}.spice", s.name));
    let p2 = build.join(&s.name).join(format!("{}.ngspice.spice", s.name));
    let p3 = build.join(&s.name).join("units.txt");
    write_atomic(&p1, lvs.as_bytes())?;
    step(&format!("wrote {}", p1.display()));
    write_atomic(&p2, sim.as_bytes())?;
    step(&format!("wrote {}", p2.display()));
    write_atomic(&p3, list.as_bytes())?;
    step(&format!("wrote {}", p3.display()));
    Ok(())
}

fn run_tile(build: &Path, spec_path: &Path, sizing: Option<&Path>) -> Result<()> {
    let s = load_sized(spec_path, sizing)?;
    let arrays: Vec<(&circuit::Array, String)> = ARRAYS.iter().map(|a| (a, s.name.clone())).collect();
    tile_arrays(build, &s, &tile_command(spec_path, sizing), &arrays, circuit::device)
}

fn tile_command(spec_path: &Path, sizing: Option<&Path>) -> String {
    match sizing {
        Some(p) => format!("ditsize tile {} --sizing {}", spec_path.display(), p.display()),
        None => format!("ditsize tile {}", spec_path.display()),
    }
}

/// Tiles each array of its top cell: GDS, LEF and placement grid.
fn tile_arrays(
    build: &Path,
    s: &spec::Spec,
    cmd: &str,
    arrays: &[(&circuit::Array, String)],
    device: fn(&str) -> &'static circuit::Device,
) -> Result<()> {
    let mut geoms = BTreeMap::new();
    for u in s.units.keys() {
        let g = units::read_unit(&build.join(&s.name).join("units"), u)?;
        step(&format!("read unit {u}: {} shapes", g.shapes.len()));
        geoms.insert(u.clone(), g);
    }
    for (a, top) in arrays {
        let cell = match a.compact {
            Some([input, output]) => compact::draw(s, a, top, &geoms, device, input, output)?,
            None => tiler::tile_in(s, a, top, &geoms, device)?,
        };
        let g = build.join("gds").join(format!("{}.gds", cell.cell));
        write_atomic(&g, &gds::to_bytes(&cell)?)?;
        let views = build.join("views").join(&s.name);
        let l = views.join(format!("{}.lef", cell.cell));
        let text = format!("# generated by `{cmd}`: LEF abstract of {}; do not edit\n{}", cell.cell, lef::to_string(&cell)?);
        write_atomic(&l, text.as_bytes())?;
        let grid = tiler::grid_file(a, &cell, &format!("# generated by `{cmd}`: placement of {}, one line a row from the top", cell.cell));
        write_atomic(&views.join(format!("{}.grid", cell.cell)), grid.as_bytes())?;
        step(&format!("tiled {}: {} units, {} -> {}, {}", cell.cell, cell.placed.len(), size_um(&cell.bbox), g.display(), l.display()));
    }
    Ok(())
}

fn run_symbol(build: &Path, spec_path: &Path) -> Result<()> {
    let s = spec::load(spec_path)?;
    let views = build.join("views").join(&s.name);
    let lvs = views.join(format!("{}.spice", s.name));
    let text = std::fs::read_to_string(&lvs).with_context(|| format!("{}: cannot read the LVS netlist; `make netlist` writes it", lvs.display()))?;
    let ports = symbol::subckt_ports(&text, &s.name).with_context(|| lvs.display().to_string())?;
    let pins: Vec<symbol::Pin> = ports
        .into_iter()
        .map(|name| {
            let dir = if RAILS.contains(&name.as_str()) { symbol::Dir::Inout } else { symbol::Dir::Out };
            symbol::Pin { name, dir }
        })
        .collect();
    let by = format!("generated by `ditsize symbol {}` from {}", spec_path.display(), lvs.display());
    let sym = symbol::render(&s.name, &format!("{}: {}", s.name, netlist::describe(&s)), &by, &format!("views/{0}/{0}.spice", s.name), &pins, RAILS)?;
    let out = views.join(format!("{}.sym", s.name));
    write_atomic(&out, sym.as_bytes())?;
    step(&format!("wrote {}: pins {}", out.display(), pins.iter().map(|p| p.name.as_str()).collect::<Vec<_>>().join(" ")));
    Ok(())
}

/// The netlist's path made absolute, and its first comment line, which
/// says where it came from.
fn netlist_source(netlist: &Path) -> Result<(PathBuf, String)> {
    let abs = std::fs::canonicalize(netlist).with_context(|| format!("{}: no netlist", netlist.display()))?;
    let text = std::fs::read_to_string(&abs).with_context(|| format!("{}: cannot read the netlist", netlist.display()))?;
    let first = text.lines().next().unwrap_or("").trim_start_matches('*').trim().to_string();
    Ok((abs, first))
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string())
}

fn run_characterise(build: &Path, spec_path: &Path, netlist: &Path) -> Result<()> {
    use ditsize::characterise as ch;
    let s = spec::load(spec_path)?;
    let (abs, source) = netlist_source(netlist)?;
    let cmd = format!("ditsize characterise {} --netlist {}", spec_path.display(), netlist.display());
    let dir = build.join(&s.name).join("characterise").join("netlist");
    let pdk = pdk_root();
    let sweeps = ch::simulate(&dir, &s.name, &ch::Dut::Netlist { pdk_root: &pdk, netlist: &abs }, &format!("generated by `{cmd}`"))?;
    let (iref, r_iref) = ch::fit_by_residual(&sweeps.iref).context("Iref")?;
    let (idd, r_idd) = ch::fit_by_residual(&sweeps.idd).context("Idd")?;
    let output = ch::fit_output(&sweeps.vout, &sweeps.iout)?;
    let by = format!("generated by `{cmd}` from ngspice sweeps of {} ({source})", netlist.display());
    let va = ch::verilog_a(&s.name, &by, &iref, &idd, &output);
    let out = build.join("views").join(&s.name).join(format!("{}.va", s.name));
    write_atomic(&out, va.as_bytes())?;
    let mut md = format!("<!-- generated by `{cmd}`: the model's fit; do not edit -->\n# {}: the Verilog-A model's fit\n\n", s.name);
    md += &format!("Fitted to {} ({source}) at tt.\n\n| figure | order in T | order in VDD | largest residual |\n|---|---|---|---|\n", netlist.display());
    md += &format!("| Iref | {} | {} | {:.2e} |\n| Idd | {} | {} | {:.2e} |\n\n", iref.t_order(), iref.v_order(), r_iref, idd.t_order(), idd.v_order(), r_idd);
    md += &format!("Output: knee {:.4} V, slope {:.3e} /V.\n\n| V(IOUT) (V) | netlist / Iref(0.9 V) | model |\n|---|---|---|\n", output.knee, output.slope);
    let hold = sweeps.vout.iter().position(|v| (v - ch::V_HOLD).abs() < 1e-6).context("no 0.9 V point")?;
    for (v, i) in sweeps.vout.iter().zip(&sweeps.iout).filter(|(v, _)| **v <= 0.5 + 1e-9).step_by(2) {
        md += &format!("| {v:.2} | {:.5} | {:.5} |\n", i / sweeps.iout[hold], output.factor(*v));
    }
    let report = build.join(&s.name).join("characterise").join("fit.md");
    write_atomic(&report, md.as_bytes())?;
    step(&format!(
        "wrote {}: Iref of order ({}, {}) in (T, VDD), residual {:.2e}; Idd ({}, {}), {:.2e}; knee {:.4} V, slope {:.3e} /V; report {}",
        out.display(),
        iref.t_order(),
        iref.v_order(),
        r_iref,
        idd.t_order(),
        idd.v_order(),
        r_idd,
        output.knee,
        output.slope,
        report.display()
    ));
    Ok(())
}

fn run_model_check(build: &Path, spec_path: &Path, netlist: &Path, va: &Path, values: &Path) -> Result<()> {
    use ditsize::characterise as ch;
    let s = spec::load(spec_path)?;
    let (abs, _) = netlist_source(netlist)?;
    let va_abs = std::fs::canonicalize(va).with_context(|| format!("{}: no model (make characterise)", va.display()))?;
    let csv = std::fs::read_to_string(values).with_context(|| format!("{}: no signoff figures (make signoff)", values.display()))?;
    let dir = build.join(&s.name).join("characterise");
    let model_dir = dir.join("model");
    std::fs::create_dir_all(&model_dir)?;
    let osdi = model_dir.join(format!("{}.osdi", s.name));
    let _ = std::fs::remove_file(&osdi);
    let run = std::process::Command::new("openvaf").arg(&va_abs).arg("-o").arg(&osdi).output().context("cannot run openvaf (the Verilog-A compiler)")?;
    if !run.status.success() || !osdi.is_file() {
        anyhow::bail!("openvaf did not compile {}: {}", va.display(), String::from_utf8_lossy(&run.stderr));
    }
    let osdi = std::fs::canonicalize(&osdi)?;
    let cmd = format!("ditsize model-check {}", spec_path.display());
    let pdk = pdk_root();
    let model = ch::simulate(&model_dir, &s.name, &ch::Dut::Model { osdi: &osdi }, &format!("generated by `{cmd}`"))?;
    let sim = ch::simulate(&dir.join("netlist-check"), &s.name, &ch::Dut::Netlist { pdk_root: &pdk, netlist: &abs }, &format!("generated by `{cmd}`"))?;
    let points = ch::points(&model, &sim)?;
    for p in &points {
        step(&format!("{}: model {:.4} nA, netlist {:.4} nA, {:+.3} %", p.name, p.model * 1e9, p.netlist * 1e9, p.error() * 100.0));
    }
    let mid = ch::SUPPLIES.iter().position(|v| (v - ch::V_NOMINAL).abs() < 1e-9).context("no 1.8 V row")?;
    let tc = ch::box_tc(&model.iref[mid])?;
    let line = ch::line_sensitivity(&model.line)?;
    let tc_signoff = ch::signoff_value(&csv, "tc", "tt").with_context(|| values.display().to_string())?;
    let line_signoff = ch::signoff_value(&csv, "line", "tt").with_context(|| values.display().to_string())?;
    let held = ch::hold_points(&points);
    let d_tc = ch::hold_figure("box TC", tc, tc_signoff);
    let d_line = ch::hold_figure("line sensitivity", line, line_signoff);
    step(&format!("box TC: model {tc:.2} ppm/C, signoff {tc_signoff:.2}; line: model {line:.4} %/V, signoff {line_signoff:.4}"));
    let errors: Vec<String> = [held, d_tc.map(|_| ()), d_line.map(|_| ())].into_iter().filter_map(|r| r.err().map(|e| format!("{e:#}"))).collect();
    if !errors.is_empty() {
        anyhow::bail!("{}", errors.join("; "));
    }
    step(&format!("the model of {} holds: {} points within {} %, box TC and line within {} % of signoff", s.name, points.len(), ch::POINT_LIMIT * 100.0, ch::FIGURE_LIMIT * 100.0));
    Ok(())
}

/// A box's size as the stages print it.
fn size_um(r: &Rect) -> String {
    format!("{:.2} x {:.2} um", r.w() as f64 / 1000.0, r.h() as f64 / 1000.0)
}

fn run_assemble(build: &Path, spec_path: &Path) -> Result<()> {
    let s = spec::load(spec_path)?;
    let cells: Vec<String> = COLUMN.iter().map(|part| circuit::array(part).cell(&s.name)).collect();
    assemble_top(build, &s.name, &format!("ditsize assemble {}", spec_path.display()), &s.name, &cells, PORTS, RAILS, false)
}

/// Assembles the top cell `top` of the block `block` from its column of tiled cells.
fn assemble_top(build: &Path, block: &str, cmd: &str, top: &str, cells: &[String], ports: &[&str], rails: &[&str], right: bool) -> Result<()> {
    let views_dir = build.join("views").join(block);
    let mut views = Vec::new();
    let mut libs = Vec::new();
    for cell in cells {
        let g = build.join("gds").join(format!("{cell}.gds"));
        if !g.is_file() {
            anyhow::bail!("{}: no GDS of the cell; `make tile` builds it", g.display());
        }
        let lib = gds21::GdsLibrary::open(&g)
            .map_err(|e| anyhow::anyhow!("{}: cannot read the GDS ({e:?}); `make tile` builds it", g.display()))?;
        let l = views_dir.join(format!("{cell}.lef"));
        let text = std::fs::read_to_string(&l).with_context(|| format!("{}: cannot read the LEF; `make tile` builds it", l.display()))?;
        views.push(lef::read_view(&text, cell).with_context(|| l.display().to_string())?);
        libs.push(lib);
    }
    let layout = assembly::assemble_aligned(top, &views, ports, rails, right)?;
    let lib = gds::top_library(&layout, &libs)?;
    let g = build.join("gds").join(format!("{top}.gds"));
    write_atomic(&g, &gds::bytes(&lib, top)?)?;
    let shapes = units::flatten(&lib, top)?;
    let abs = lef::abstract_of(top, &layout.bbox, &layout.pins, shapes);
    let l = views_dir.join(format!("{top}.lef"));
    let text = format!("# generated by `{cmd}`: LEF abstract of {top}; do not edit\n{}", lef::write(&abs, top)?);
    write_atomic(&l, text.as_bytes())?;
    // an open port is left for signoff's LVS to judge; the startup_open fault plants one
    let unjoined = assembly::unjoined_ports(&layout, &views);
    if !unjoined.is_empty() {
        step(&format!("note: ports that reach no via2: {}", unjoined.join(", ")));
    }
    let area = layout.bbox.w() as f64 * layout.bbox.h() as f64 / 1e6;
    step(&format!("assembled {top}: {} cells, {} ({area:.0} um2) -> {}, {}", layout.instances.len(), size_um(&layout.bbox), g.display(), l.display()));
    Ok(())
}

fn run_solve(build: &Path, spec_path: &Path) -> Result<()> {
    let spec = load(spec_path)?;
    let units = solver::loop_units(&spec)?;
    let tab = solver::load_tables(&build.join("tables"), &spec, &units)?;
    // the pair and the output mirror from the spec's inversion level, MN7 at its start
    let s = solver::with_start(&spec, &tab, &units)?;
    let sz = solver::sizes_of(&s, &tab)?;
    let t_null = s.null_temp_c.ok_or_else(|| s.err_at("null_temp_c", "the solver needs the null temperature"))?;
    let reach = solver::reach(&tab, &units, &sz, t_null).map_err(|e| s.err_at("iref_na", format!("{} nA cannot be sized with the spec's units: {e:#}", s.iref_na)))?;
    reach.hold(&s, &sz, &units)?;
    let target = s.iref_na * 1e-9;
    let fmt = |c: &[f64]| c.iter().map(|x| format!("{:.2}", x * 1e9)).collect::<Vec<_>>().join(" ");
    let cmd = format!("ditsize solve {}", spec_path.display());
    let mut md = format!("<!-- generated by `{cmd}`: the solver's report; do not edit -->\n# {}: the solver's report\n\n", s.name);
    md += &format!("Table model: src/model.rs on build/tables; loop: src/solver.rs. Target Iref(27 C, tt) = {} nA, level about {t_null} C.\n\n", s.iref_na);
    let table = |md: &mut String, title: &str, sz: &solver::Sizes| -> Result<()> {
        *md += &format!("## {title}\n\nMN3 {} x {}, MN4 {} x 1, MN5 {} x {}, MN6 {} x {} triode units of strength {:.5}, MN7 {} x {} units of width strength {:.4}, mirror {}\n\n| corner | Iref (nA) at {} C | box TC (ppm/C) |\n|---|---|---|\n", sz.m3, sz.n3, sz.m4, sz.m5, sz.n5, sz.m6, sz.n6, sz.scale, sz.m7, sz.n7, sz.w7, sz.k, ditsize::tables::TEMPS.map(|t| t.to_string()).join(", "));
        for c in ditsize::tables::CORNERS {
            let curve = solver::iref_curve(&tab, &units, c, sz)?;
            *md += &format!("| {c} | {} | {:.0} |\n", fmt(&curve), solver::box_tc(&curve)?);
        }
        *md += "\n";
        Ok(())
    };
    let sv = spec.solver.as_ref().expect("checked");
    let p3 = tab.params(&units.pair, "tt", 27.0)?;
    md += &format!(
        "## The PTAT pair\n\nMN3 for i_f = {} at tt, 27 C (I_SQ of {} = {:.2} nA a square): S3 = {:.4}, drawn {} x {} ({:.4}, i_f = {:.3}); MN4 = K x k x S3 = {} x {} x S3: {} units; the output mirror MNO as MN3.\n\n",
        sv.ptat_if, units.pair, p3.isq * 1e9, target / (p3.isq * sv.ptat_if), s.sizing["MN3"].m, s.sizing["MN3"].s, s.aspect("MN3"),
        target / (p3.isq * s.aspect("MN3")), s.ptat(), s.mirror_ratio(), s.sizing["MN4"].m
    );
    table(&mut md, "The start in the model (MN7 at the solver's start, the triode unit at the spec's length)", &sz)?;
    let (sol, it) = solver::solve(&tab, &units, &sz, target, t_null, solver::MAX_ITER)?;
    let (w7, l7) = (s.units[&units.bias].w_um, s.units[&units.bias].l_um);
    let s7 = |z: &solver::Sizes| z.w7 * tab.units[&units.bias].0 * z.m7 as f64 / (z.n7 as f64 * l7);
    md += &format!("## The solve\n\nNewton on (ln strength, ln S7) from the start: {it} iterations, triode strength {:.5}, S7 {:.5} ({:.3} x the start's).\n\n", sol.scale, s7(&sol), s7(&sol) / s7(&sz));
    // the drawings of MN7 nearest the solved S7, each with the strength re-solved for the
    // target; the one of least predicted worst-corner box TC is drawn (on a tie, more units)
    md += "Drawings of MN7 nearest the solved S7, the triode strength re-solved for each:\n\n| MN7 | S7 | triode unit L (um) | predicted worst box TC (ppm/C) |\n|---|---|---|---|\n";
    let all = solver::drawings(&tab, &units, &sol, w7, l7, target, &ditsize::tables::CORNERS, 3)?;
    for d in &all {
        md += &format!("| {} x {} | {:.5} | {} | {:.0} |\n", d.m7, d.n7, d.s7, d.l_nr, d.worst);
    }
    let best = solver::pick(&all)?;
    let (fin, l_nr) = (best.sizes, best.l_nr);
    let (m7, n7) = (fin.m7, fin.n7);
    md += &format!("\nDrawn: MN7 = {m7} strings of {n7} units of {w7} x {l7} um; the triode unit's length L = {l_nr} um (5 nm grid).\n\n");
    table(&mut md, "The solver's sizing in the model", &fin)?;
    // the candidate in ngspice, beside the spec's sizing
    let mut cand = s.clone();
    cand.sizing.get_mut("MN7").expect("MN7").m = m7;
    cand.sizing.get_mut("MN7").expect("MN7").s = n7;
    cand.units.get_mut(&units.triode).expect("unit").l_um = l_nr;
    let dir = build.join(&s.name).join("solve");
    md += &format!("## In ngspice (tt, {} V; `ditsize predict`'s sweep)\n\n| sizing | Iref(27 C) | Iref (nA) at the 11 temperatures | box TC (ppm/C) |\n|---|---|---|---|\n", s.vdd_v);
    for (name, sp, z) in [("solver", &cand, &fin)] {
        let d = dir.join(name);
        let net = d.join("netlist.spice");
        write_atomic(&net, netlist::render(sp, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: the {name} sizing")).as_bytes())?;
        let guess = solver::operating_point(&tab, &units, "tt", 27.0, z)?;
        let sim = predict::simulate(&d, &net, &s.name, s.vdd_v, &guess)?;
        md += &format!("| {name} | {:.2} nA | {} | {:.0} |\n", sim.i27 * 1e9, fmt(&sim.at), sim.tc()?);
    }
    // the bias device's sensitivity in the model
    let i0 = solver::operating_point(&tab, &units, "tt", 27.0, &fin)?.i;
    let i2 = solver::operating_point(&tab, &units, "tt", 27.0, &solver::Sizes { w7: fin.w7 * 2.0, ..fin })?.i;
    let i11 = solver::operating_point(&tab, &units, "tt", 27.0, &solver::Sizes { w7: fin.w7 * 1.1, ..fin })?.i;
    md += &format!("\n## The bias device\n\nIn the model at tt, 27 C, the solver's sizing: d ln Iref / d ln W7 = {:.3} at W7 x 1.1; W7 x 2 moves Iref by {:+.1} %.\n", (i11 / i0).ln() / 1.1f64.ln(), (i2 / i0 - 1.0) * 100.0);
    let out = build.join(&s.name).join("solve.md");
    write_atomic(&out, md.as_bytes())?;
    let toml = spec::sizing_text(
        &format!("# generated by `{cmd}`: the solver's sizing before centring (ditsize centre reads it); do not edit"),
        &[(units.triode.as_str(), l_nr)],
        &circuit::SOLVER_DEVICES.map(|d| (d, &cand.sizing[d])),
    );
    let st = build.join(&s.name).join("solve.toml");
    write_atomic(&st, toml.as_bytes())?;
    step(&format!("wrote {} and {}", out.display(), st.display()));
    Ok(())
}

fn run_centre(build: &Path, spec_path: &Path) -> Result<()> {
    let solve_toml = build.join(
        spec::load(spec_path)?.name,
    ).join("solve.toml");
    let s = load_sized(spec_path, Some(&solve_toml))?;
    let units = solver::loop_units(&s)?;
    let tab = solver::load_tables(&build.join("tables"), &s, &units)?;
    let sz = solver::sizes_of(&s, &tab)?;
    let cmd = format!("ditsize centre {}", spec_path.display());
    let target = s.iref_na * 1e-9;
    let dir = build.join(&s.name).join("centre");
    let net = dir.join("netlist.spice");
    write_atomic(&net, netlist::render(&s, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: the solver's sizing")).as_bytes())?;
    let op = solver::operating_point(&tab, &units, "tt", 27.0, &sz)?;
    let (i_sim, first) = predict::op_nodes(&dir, &net, &s.name, s.vdd_v, 27.0, &op)?;
    let x5_sim = predict::node(&first, "x5")?;
    let ratio = i_sim / op.i;
    let (fin, it) = solver::solve_scale(&tab, &units, &sz, target / ratio, solver::MAX_ITER)?;
    let tri = &units.triode;
    let l_nr = solver::snap_5nm(tab.units[tri].1 / fin.scale);
    let mut last = s.clone();
    last.units.get_mut(tri).expect("unit").l_um = l_nr;
    let fin = solver::sizes_of(&last, &tab)?;
    let fop = solver::operating_point(&tab, &units, "tt", 27.0, &fin)?;
    // the sizing file and its report
    let toml = spec::sizing_text(
        &format!("# generated by `{cmd}`: the sizing of {} that the netlister and the tiler read; do not edit", s.name),
        &[(tri.as_str(), l_nr)],
        &circuit::SOLVER_DEVICES.map(|d| (d, &last.sizing[d])),
    );
    let mut md = format!("<!-- generated by `{cmd}` (after `ditsize solve`): the sizing report of {}; do not edit -->\n# {}: the sizing\n\n", s.name, s.name);
    md += &format!(
        "The solver (`ditsize solve`, src/solver.rs) draws the PTAT pair MN3, MN4 and the output mirror MNO from the spec's inversion level and density ratio, and sizes the triode composites' unit length and MN7 in the table model (src/model.rs) for Iref(27 C, tt) = {} nA and Iref level about {} C; `ditsize centre` runs one ngspice op of that sizing at tt, 27 C, {} V and re-solves the unit length once with the measured ratio. The other devices are the spec's [fixed] drawing.\n\n",
        s.iref_na, s.null_temp_c.unwrap_or(f64::NAN), s.vdd_v
    );
    md += "| step | MN7 | triode unit L (um) | Iref model (nA) | Iref ngspice (nA) |\n|---|---|---|---|---|\n";
    md += &format!("| solver | {} x {} of {} | {} | {:.2} | {:.2} |\n", s.sizing["MN7"].m, s.sizing["MN7"].s, s.sizing["MN7"].unit, s.units[tri].l_um, op.i * 1e9, i_sim * 1e9);
    md += &format!("| centred ({it} iterations, ratio {ratio:.4}) | {} x {} of {} | {l_nr} | {:.2} | (signoff's iref row) |\n\n", last.sizing["MN7"].m, last.sizing["MN7"].s, last.sizing["MN7"].unit, fop.i * 1e9);
    md += &format!("V_DS5, the PTAT voltage across MN5 (design review R2), at tt, 27 C before centring: {:.2} mV in the model, {:.2} mV in the ngspice op ({:+.1} %).\n\n", op.x5 * 1e3, x5_sim * 1e3, (op.x5 / x5_sim - 1.0) * 100.0);
    md += "## Devices\n\n| device | unit | W x L of the unit (um) | strings x in series | W/L |\n|---|---|---|---|---|\n";
    for d in circuit::device_names() {
        let z = &last.sizing[d];
        let u = &last.units[&z.unit];
        md += &format!("| {d} | {} | {} x {} | {} x {} | {:.4} |\n", z.unit, u.w_um, u.l_um, z.m, z.s, last.aspect(d));
    }
    md += &format!("\n## Predicted Iref (model, centred)\n\n| corner | Iref (nA) at {} C | box TC (ppm/C) | ends -40 / 85 C vs 27 C |\n|---|---|---|---|\n", ditsize::tables::TEMPS.map(|t| t.to_string()).join(", "));
    for c in ditsize::tables::CORNERS {
        let curve = solver::iref_curve(&tab, &units, c, &fin)?;
        let i27 = solver::operating_point(&tab, &units, c, 27.0, &fin)?.i;
        md += &format!(
            "| {c} | {} | {:.0} | {:+.2} % / {:+.2} % |\n",
            curve.iter().map(|x| format!("{:.2}", x * 1e9)).collect::<Vec<_>>().join(" "),
            solver::box_tc(&curve)?,
            (curve[0] / i27 - 1.0) * 100.0,
            (curve[curve.len() - 1] / i27 - 1.0) * 100.0
        );
    }
    // region margins at the ends of the range and the lowest supply
    let aux = solver::aux_of(&last)?;
    let vlow = 1.62;
    md += &format!("\n## Region margins (model, centred; {vlow} V, -40 and 85 C, every corner)\n\nV_DSsat = phit (sqrt(1 + i_f) + 3) (src/regions.rs); a saturated device's margin is V_DS - V_DSsat, a triode composite's V_DSsat - V_DS. The least over the ten corner-temperatures:\n\n| device | region | least margin (mV) | at | V_DS there (mV) | i_f there |\n|---|---|---|---|---|---|\n");
    let mut rows: BTreeMap<&str, (solver::Margin, String)> = BTreeMap::new();
    let mut order = Vec::new();
    for c in ditsize::tables::CORNERS {
        for t in [-40.0, 85.0] {
            for m in solver::margins(&tab, &units, &fin, &aux, c, t, vlow)? {
                if !order.contains(&m.dev) {
                    order.push(m.dev);
                }
                let worse = rows.get(m.dev).map_or(true, |(w, _)| m.margin < w.margin);
                if worse {
                    rows.insert(m.dev, (m, format!("{c}, {t} C")));
                }
            }
        }
    }
    for d in &order {
        let (m, at) = &rows[d];
        md += &format!("| {d} | {:?} | {:.1} | {at} | {:.1} | {:.3} |\n", m.region, m.margin * 1e3, m.vds * 1e3, m.i_f);
    }
    let least: Vec<(solver::Margin, String)> = order.iter().map(|d| rows[d].clone()).collect();
    md += &format!("\nIOUT is held at {} V as in the benches. Not in the table: the PMOS string under each self-cascode top (near triode by design) and the start-up devices (switches: MS2 on, MS3 off in operation).\n", solver::IOUT_NODE);
    // the model's V_DS and Idd against one ngspice op of the final netlist (a second simulation)
    let fdir = dir.join("final");
    let fnet = fdir.join("netlist.spice");
    write_atomic(&fnet, netlist::render(&last, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: the centred sizing")).as_bytes())?;
    let (i_fin, nodes) = predict::op_nodes(&fdir, &fnet, &s.name, s.vdd_v, 27.0, &fop)?;
    let sim_vds = predict::vds_of_nodes(&nodes)?;
    let mod_vds: Vec<(&str, f64)> = solver::margins(&tab, &units, &fin, &aux, "tt", 27.0, s.vdd_v)?.iter().map(|m| (m.dev, m.vds)).collect();
    md += &format!("\n### The model's V_DS against one ngspice op (tt, 27 C, {} V, the centred netlist)\n\n| device | V_DS model (mV) | V_DS ngspice (mV) |\n|---|---|---|\n", s.vdd_v);
    for ((d, m), (_, v)) in mod_vds.iter().zip(&sim_vds) {
        md += &format!("| {d} | {:.1} | {:.1} |\n", m * 1e3, v * 1e3);
    }
    let (idd27, _) = solver::idd(&tab, &units, &fin, &aux, "tt", 27.0, s.vdd_v)?;
    let idd_sim = predict::node(&nodes, "idd")?;
    md += &format!("\nIref {:.2} nA (ngspice) against {:.2} nA (model); Idd {:.1} nA (ngspice) against {:.1} nA (model) at tt, 27 C.\n", i_fin * 1e9, fop.i * 1e9, idd_sim * 1e9, idd27 * 1e9);
    let misses = predict::hold_vds(&mod_vds, &sim_vds)?;
    predict::hold_idd(idd27, idd_sim)?;
    if !misses.is_empty() {
        anyhow::bail!("the model's node voltages miss the op's: {}", misses.join("; "));
    }
    // Idd at 85 C, the supply of the idd row
    md += &format!("\n## Supply current (model, centred; {} V, 85 C)\n\nIdd = (2 + k) Iref + I(MS1), MS1's string read as one device of its length at V_SG = V_SD = VDD (its own body effect not in it):\n\n| corner | Iref (nA) | I(MS1) (nA) | Idd (nA) |\n|---|---|---|---|\n", s.vdd_v);
    for c in ditsize::tables::CORNERS {
        let (idd, ms1) = solver::idd(&tab, &units, &fin, &aux, c, 85.0, s.vdd_v)?;
        let i = solver::operating_point(&tab, &units, c, 85.0, &fin)?.i;
        md += &format!("| {c} | {:.1} | {:.1} | {:.1} |\n", i * 1e9, ms1 * 1e9, idd * 1e9);
    }
    // Monga and Halonen's square law beside the table model (a cross-check, never used to size)
    let (eq13, sq) = solver::square_law(&tab, &units, &fin, s.ptat(), "tt", 27.0)?;
    md += &format!(
        "\n## Square law (cross-check only)\n\nAt tt, 27 C with the tables' V_T0, n and I_SQ of the drawn units (src/regions.rs): eq. (13) of \"A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit\" (section II-B) as printed gives {:.1} nA; the root of its eqs. (1)-(4) with (9) gives {}; the table model gives {:.2} nA. Eq. (13) as printed is not the root of the equations it combines (src/regions.rs, module comment), and the premises of both (MN3 and MN4 in weak inversion, MN7 in strong inversion) do not hold here: the margins table above gives their i_f.\n",
        eq13 * 1e9,
        match &sq { Ok(v) => format!("{:.1} nA", v * 1e9), Err(e) => format!("no root ({e:#})") },
        fop.i * 1e9
    );
    // a device out of its region fails the stage, writing neither file
    solver::check_regions(&least)?;
    write_atomic(&build.join(&s.name).join("sizing.toml"), toml.as_bytes())?;
    let rep = build.join("views").join(&s.name).join(format!("{}-sizing.md", s.name));
    write_atomic(&rep, md.as_bytes())?;
    step(&format!("centred: Iref {:.2} nA in ngspice before centring, ratio {ratio:.4}; triode unit L {l_nr} um -> {}", i_sim * 1e9, build.join(&s.name).join("sizing.toml").display()));
    Ok(())
}

fn run_budget(build: &Path, spec_path: &Path, sizing: &Path, mc: &Path, mc_tc: &Path) -> Result<()> {
    let s = load_sized(spec_path, Some(sizing))?;
    let units = solver::loop_units(&s)?;
    let tab = solver::load_tables(&build.join("tables"), &s, &units)?;
    let sz = solver::sizes_of(&s, &tab)?;
    let tpath = build.join("tables").join("mismatch.csv");
    let ttext = std::fs::read_to_string(&tpath).with_context(|| format!("{}: no mismatch table (make tables)", tpath.display()))?;
    let table = ditsize::mismatch::parse_csv(&ttext, &tpath.display().to_string())?;
    let sources = budget::sources(&tab, &units, &sz, &s, &table)?;
    let total = budget::total(&sources)?;
    let big = budget::largest(&sources)?;
    let mc_log = std::fs::read_to_string(mc).with_context(|| format!("{}: no Monte Carlo log (make budget runs it)", mc.display()))?;
    let (mc_sigma, mc_n) = budget::parse_mc(&mc_log, &mc.display().to_string())?;
    let cmd = format!("ditsize budget {} --sizing {} --mc {} --mc-tc {}", spec_path.display(), sizing.display(), mc.display(), mc_tc.display());
    let mut md = format!("<!-- generated by `{cmd}`: the mismatch budget of {}; do not edit -->\n# {}: the mismatch budget\n\n", s.name, s.name);
    md += &format!("One row a device at tt, 27 C, {} V, in the style of Table I of \"Variability-aware design of 55 nA current reference with 1.4% standard deviation and 290 nW power consumption\" (section III). sigma(V_GS) of one device = the mismatch table's sigma(dV_GS) of a pair of its units at its inversion level (build/tables/mismatch.csv), / sqrt(2 N) for N units; the sensitivity d ln Iref / d V_GS by a central difference of +-1 mV in the table model (src/budget.rs); contribution = |sensitivity| x sigma(V_GS); the sources add as a root sum of squares.\n\n", s.vdd_v);
    md += "| source | device | unit | units | area (um^2) | i_f | sigma(V_GS) (mV) | d ln Iref / d V_GS (1/V) | contribution (%) | share of the total variance |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for src in &sources {
        for d in &src.devices {
            md += &format!(
                "| {} | {}{} | {} | {} | {:.0} | {:.2}{} | {:.3} | {:+.2} | {:.3} | {:.1} % |\n",
                src.name,
                d.name.trim_end_matches('a'),
                if d.name.ends_with('a') { " (a + b)" } else { "" },
                d.unit,
                d.units,
                d.area_um2,
                d.i_f,
                if d.clamped { " (past the table)" } else { "" },
                d.sigma_vgs * 1e3,
                d.sens,
                d.contribution() * 100.0,
                (d.contribution() / total).powi(2) * 100.0
            );
        }
    }
    md += "\n| source | contribution (%) | share of the total variance | area (um^2) |\n|---|---|---|---|\n";
    for src in &sources {
        md += &format!("| {} | {:.3} | {:.1} % | {:.0} |\n", src.name, src.contribution() * 100.0, (src.contribution() / total).powi(2) * 100.0, src.area_um2());
    }
    md += &format!("| **total (root sum of squares)** | **{:.3}** | 100 % | {:.0} |\n\n", total * 100.0, sources.iter().map(|x| x.area_um2()).sum::<f64>());
    md += &format!("The largest source: {} ({:.3} %). The budget's limit is sigma/mean <= 2.5 % (design review R9): {}.\n\n", big.name, big.contribution() * 100.0, if total <= 0.025 { "met" } else { "not met" });
    // against the Monte Carlo
    md += &format!("## Against the Monte Carlo\n\nsignoff's mismatch Monte Carlo on the schematic ({}): sigma/mean {:.4} of {mc_n} samples; the budget {:.4}, {:.2}x (own check: within {}x either way).\n\n", mc.display(), mc_sigma, total, total / mc_sigma, budget::MC_FACTOR);
    // the two largest sensitivities against ngspice ops with a 1 mV source at the gate
    let [(d1, m1), (d2, m2)] = budget::two_largest_sens(&sources)?;
    md += "## The two largest sensitivities against ngspice\n\nOne ngspice op at tt, 27 C with a source of +-1 mV in series with every unit's gate of the device (predict::with_gate_offset; a pfet's gate lowered for the same sense), against the model's:\n\n| device | model (1/V) | ngspice (1/V) | ratio |\n|---|---|---|---|\n";
    let dir = build.join(&s.name).join("budget");
    let base = netlist::render(&s, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: the budget's sizing"));
    let guess = solver::operating_point(&tab, &units, "tt", 27.0, &sz)?;
    let mut misses = Vec::new();
    for (d, m) in [(d1, m1), (d2, m2)] {
        let mut at = Vec::new();
        for v in [budget::STEP, -budget::STEP] {
            let text = offset_netlist(&base, d, v)?;
            let sub = dir.join(format!("{d}_{}", if v > 0.0 { "plus" } else { "minus" }));
            let net = sub.join("netlist.spice");
            write_atomic(&net, text.as_bytes())?;
            at.push(predict::op_nodes(&sub, &net, &s.name, s.vdd_v, 27.0, &guess)?.0);
        }
        let sim = (at[0] / at[1]).ln() / (2.0 * budget::STEP);
        md += &format!("| {} | {m:.3} | {sim:.3} | {:.3} |\n", d.trim_end_matches('a'), m / sim);
        if let Err(e) = budget::hold_sens(d, m, sim) {
            misses.push(format!("{e:#}"));
        }
    }
    let tc = tc_budget(&s, &tab, &units, &sz, &table, &base, &guess, &dir, mc_tc, &mut misses)?;
    md += &tc.0;
    let out = build.join(&s.name).join("mismatch.md");
    write_atomic(&out, md.as_bytes())?;
    step(&format!("wrote {}: sigma/mean {:.4} (budget) against {:.4} (Monte Carlo, {mc_n} samples); sigma of the box TC {:.1} ppm/C (budget) against {:.1} ppm/C (Monte Carlo)", out.display(), total, mc_sigma, tc.1, tc.2));
    budget::hold_against_mc(total, mc_sigma)?;
    budget::hold_tc_against_mc(tc.1, tc.2)?;
    if !misses.is_empty() {
        anyhow::bail!("{}", misses.join("; "));
    }
    Ok(())
}

/// The TC budget's section of the mismatch report: the tilt per source, the
/// box TC's spread it gives, the Monte Carlo of the tc bench, and the two
/// largest tilt sensitivities against ngspice sweeps. Returns the section and
/// the budget's and the Monte Carlo's σ of the box TC.
#[allow(clippy::too_many_arguments)]
fn tc_budget(s: &spec::Spec, tab: &model::Tables, units: &solver::Units, sz: &solver::Sizes, table: &[ditsize::mismatch::Level], base: &str, guess: &solver::Op, dir: &Path, mc_tc: &Path, misses: &mut Vec<String>) -> Result<(String, f64, f64)> {
    let (model_curve, sources) = budget::tilt_sources(tab, units, sz, s, table)?;
    let total = budget::total(&sources)?;
    let big = budget::largest(&sources)?;
    let mut md = String::from("## The TC budget\n\nMismatch tilts Iref(T): a temperature-flat offset in a device's V_GS moves the loop's PTAT voltage or a mirror ratio by an amount whose weight changes with temperature. The tilt of a curve is (I(85) - I(-40)) / (mean x 125 C) x 1e6 in ppm/C, the signed part of the box TC. One row a device at tt: d tilt / d V_GS from the table model's Iref at the 11 temperatures with the same +-1 mV offsets as above (budget::tilt_sources), times the same sigma(V_GS); the sources add as a root sum of squares.\n\n");
    md += "| source | device | sigma(V_GS) (mV) | d tilt / d V_GS (ppm/C per mV) | sigma of the tilt (ppm/C) | share of the tilt's variance |\n|---|---|---|---|---|---|\n";
    for src in &sources {
        for d in &src.devices {
            md += &format!("| {} | {}{} | {:.3} | {:+.2} | {:.2} | {:.1} % |\n", src.name, d.name.trim_end_matches('a'), if d.name.ends_with('a') { " (a + b)" } else { "" }, d.sigma_vgs * 1e3, d.sens * 1e-3, d.contribution(), (d.contribution() / total).powi(2) * 100.0);
        }
    }
    md += "\n| source | sigma of the tilt (ppm/C) | share | area (um^2) |\n|---|---|---|---|\n";
    for src in &sources {
        md += &format!("| {} | {:.2} | {:.1} % | {:.0} |\n", src.name, src.contribution(), (src.contribution() / total).powi(2) * 100.0, src.area_um2());
    }
    md += &format!("| **total (root sum of squares)** | **{:.2}** | 100 % | {:.0} |\n\nThe largest source: {} ({:.2} ppm/C).\n\n", total, sources.iter().map(|x| x.area_um2()).sum::<f64>(), big.name, big.contribution());

    // the box TC's spread from the tilt, on ngspice's nominal curve
    let nominal = predict::simulate(&dir.join("tc_nominal"), &write_net(dir, "tc_nominal", base)?, &s.name, s.vdd_v, guess)?;
    let spread = budget::tc_spread(&nominal.at, total, TC_LIMIT)?;
    let model_spread = budget::tc_spread(&model_curve, total, TC_LIMIT)?;
    md += &format!("A tilt of sigma {:.2} ppm/C added to the nominal curve as a straight line in ln I, its box TC taken by quadrature over the tilt's normal spread (budget::tc_spread): on ngspice's nominal curve at tt (box TC {:.1} ppm/C, tilt {:+.1} ppm/C), the box TC's mean is {:.1} and sigma {:.1} ppm/C, and one sample passes {TC_LIMIT:.0} ppm/C with a chance of {:.2e} ({:.2} of 30 samples expected); on the model's own curve (box TC {:.1} ppm/C) the mean is {:.1} and sigma {:.1} ppm/C.\n\n", total, nominal.tc()?, budget::tilt(&nominal.at)?, spread.mean, spread.sigma, spread.p_over, spread.p_over * 30.0, solver::box_tc(&model_curve)?, model_spread.mean, model_spread.sigma);

    // the Monte Carlo of the tc bench: each sample's run.log
    let runs = mc_tc.join("spec").join("tc");
    let mut samples = Vec::new();
    let mut entries: Vec<PathBuf> = std::fs::read_dir(&runs).with_context(|| format!("{}: no tc Monte Carlo (make budget runs it)", runs.display()))?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with("tt_sample_"))).collect();
    entries.sort();
    for p in &entries {
        let log_path = p.join("run.log");
        let log = std::fs::read_to_string(&log_path).with_context(|| format!("{}: no run log", log_path.display()))?;
        samples.push(budget::parse_tc_run(&log, &log_path.display().to_string())?);
    }
    budget::check_tc_samples(samples.len(), &runs.display().to_string())?;
    let (tc_mean, tc_sigma) = budget::mean_sigma(&samples.iter().map(|x| x.0).collect::<Vec<_>>())?;
    let (tilt_mean, tilt_sigma) = budget::mean_sigma(&samples.iter().map(|x| x.1).collect::<Vec<_>>())?;
    let worst = samples.iter().map(|x| x.0).fold(f64::NEG_INFINITY, f64::max);
    let over = samples.iter().filter(|x| !(x.0 <= TC_LIMIT)).count();
    md += &format!("### Against the Monte Carlo\n\nsignoff's Monte Carlo of the tc bench on the schematic at tt ({}, {} samples): box TC mean {tc_mean:.1}, sigma {tc_sigma:.1}, worst {worst:.1} ppm/C, {over} above {TC_LIMIT:.0}; tilt mean {tilt_mean:+.1}, sigma {tilt_sigma:.1} ppm/C. The budget's sigma of the box TC is {:.1} ppm/C, {:.2}x the Monte Carlo's (own check: within {}x either way); its sigma of the tilt {:.1} ppm/C, {:.2}x.\n\n", mc_tc.display(), samples.len(), spread.sigma, spread.sigma / tc_sigma, budget::MC_FACTOR, total, total / tilt_sigma);

    // the two largest tilt sensitivities against ngspice sweeps
    let [(d1, m1), (d2, m2)] = budget::two_largest_sens(&sources)?;
    md += "### The two largest tilt sensitivities against ngspice\n\nThe sweep of `ditsize predict` (one op a temperature at tt and the spec's supply) with a source of +-1 mV in series with every unit's gate of the device (predict::with_gate_offset; a pfet's gate lowered for the same sense), against the model's:\n\n| device | model (ppm/C per mV) | ngspice (ppm/C per mV) | ratio |\n|---|---|---|---|\n";
    for (d, m) in [(d1, m1), (d2, m2)] {
        let mut at = Vec::new();
        for v in [budget::STEP, -budget::STEP] {
            let name = format!("tc_{d}_{}", if v > 0.0 { "plus" } else { "minus" });
            let text = offset_netlist(base, d, v)?;
            let curve = predict::simulate(&dir.join(&name), &write_net(dir, &name, &text)?, &s.name, s.vdd_v, guess)?;
            at.push(budget::tilt(&curve.at)?);
        }
        let sim = (at[0] - at[1]) / (2.0 * budget::STEP);
        md += &format!("| {} | {:+.2} | {:+.2} | {:.3} |\n", d.trim_end_matches('a'), m * 1e-3, sim * 1e-3, m / sim);
        if let Err(e) = budget::hold_sens(d, m, sim) {
            misses.push(format!("tilt: {e:#}"));
        }
    }
    md += "\n";
    Ok((md, spread.sigma, tc_sigma))
}

/// The tc row's limit (ppm/°C), which the TC budget's spread counts samples against.
const TC_LIMIT: f64 = 300.0;

/// The netlist with `volts` at the gate of every unit of a budget device
/// (both halves of a self-cascode composite; a pfet's gate lowered, so that
/// the offset has an nfet's sense).
fn offset_netlist(base: &str, d: &str, volts: f64) -> Result<String> {
    let devs = match d {
        "MN5a" => vec!["MN5a", "MN5b"],
        "MN6a" => vec!["MN6a", "MN6b"],
        _ => vec![d],
    };
    let sign = if d.starts_with("MP") { -1.0 } else { 1.0 };
    predict::with_gate_offset(base, &devs, sign * volts)
}

/// Writes a netlist into its own run folder under `dir`.
fn write_net(dir: &Path, name: &str, text: &str) -> Result<PathBuf> {
    let net = dir.join(name).join("netlist.spice");
    write_atomic(&net, text.as_bytes())?;
    Ok(net)
}

fn run_study(build: &Path, spec_path: &Path, sizing: &Path, jobs: usize) -> Result<()> {
    use ditsize::model::Freeze;
    use ditsize::tables::{CORNERS, TEMPS};
    let s = load_sized(spec_path, Some(sizing))?;
    let bare = load(spec_path)?;
    let units = solver::loop_units(&s)?;
    let tab = solver::load_tables(&build.join("tables"), &s, &units)?;
    let sz = solver::sizes_of(&s, &tab)?;
    let cmd = format!("ditsize study {} --sizing {}", spec_path.display(), sizing.display());
    let dir = build.join(&s.name).join("study");
    let pct = |v: &[f64], at27: f64| v.iter().map(|x| format!("{:+.2}", (x / at27 - 1.0) * 100.0)).collect::<Vec<_>>().join(" ");
    let temps = TEMPS.map(|t| t.to_string()).join(", ");
    let mut md = format!("<!-- generated by `{cmd}`: the TC study of {}; do not edit -->\n# {}: the TC study\n\n", s.name, s.name);
    md += &format!("Sizing: {} (MN7 {} x {}, triode strength {:.5}). Model: src/model.rs on build/tables; bowl: the least-squares parabola of ln I(T) about {} C, its floor c x {}^2 / 125 (src/study.rs). Temperatures: {temps} C.\n\n", sizing.display(), sz.m7, sz.n7, sz.scale, study::T_MID, study::HALF);
    // 1. the decomposition at tt and at the corner of the worst predicted box TC
    let mut worst = ("tt", 0.0f64);
    for c in CORNERS {
        let tc = solver::box_tc(&solver::iref_curve(&tab, &units, c, &sz)?)?;
        if tc > worst.1 {
            worst = (c, tc);
        }
    }
    md += &format!("## 1. The factors of Iref(T) = I_SQ,7(T) S7 i_f7(T)\n\nAt tt and at {} (the worst predicted box TC, {:.0} ppm/C). Each factor as its change from 27 C in %, and the curvature c of its ln (1e-6/C^2) with its floor; ln Iref = ln I_SQ,7 + ln i_f7 + const, and ln I_SQ,7 = ln n + ln phit^2 + ln mu Cox + const, so their c add.\n\n", worst.0, worst.1);
    for c in ["tt", worst.0] {
        md += &format!("### {c}\n\n| factor | at {temps} C (% from 27 C) | c (1e-6/C^2) | floor (ppm/C) |\n|---|---|---|---|\n");
        for (name, v) in study::factors(&tab, &units, &sz, c)? {
            let i27 = {
                // 27 C lies between the tables' 22.5 and 35 C: linear in T
                let (k, w) = model::bracket(27.0)?;
                v[k] + w * (v[k + 1] - v[k])
            };
            if name.starts_with("V_T0") {
                let d2: Vec<String> = v.windows(3).map(|w| format!("{:.3}", (w[0] - 2.0 * w[1] + w[2]) * 1e3)).collect();
                md += &format!("| {name} | {} mV | second differences (mV a 12.5 C step): {} | - |\n", v.iter().map(|x| format!("{:.1}", x * 1e3)).collect::<Vec<_>>().join(" "), d2.join(" "));
                continue;
            }
            let b = study::bowl(&v)?;
            md += &format!("| {name} | {} | {:.2} | {:.0} |\n", pct(&v, i27), b.c2 * 1e6, b.floor_ppm);
        }
        md += "\n";
    }
    md += "### Freeze experiments\n\nOne UICM parameter of every unit made straight in T between -40 and 85 C (its slope kept, its curvature removed; model::Freeze), the sizing unchanged:\n\n| corner | frozen | c of ln Iref (1e-6/C^2) | floor (ppm/C) | box TC (ppm/C) |\n|---|---|---|---|---|\n";
    for c in ["tt", worst.0] {
        for (name, f) in [("nothing", Freeze::None), ("I_SQ", Freeze::Isq), ("n", Freeze::N), ("V_T0", Freeze::Vt0)] {
            let (b, tc) = study::frozen_bowl(&tab, &units, &sz, c, f)?;
            md += &format!("| {c} | {name} | {:.2} | {:.0} | {:.0} |\n", b.c2 * 1e6, b.floor_ppm, tc);
        }
    }
    // the predicted bowl against ngspice's on the same sizing (tt and the worst corner)
    md += "\n### The bowl against ngspice (the same sizing; `ditsize predict`'s sweep at the corner)\n\n| corner | source | Iref(T)/Iref(27 C) - 1 (%) | c (1e-6/C^2) | box TC (ppm/C) |\n|---|---|---|---|---|\n";
    let net = dir.join("decomposition").join("netlist.spice");
    write_atomic(&net, netlist::render(&s, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: the sizing it decomposes")).as_bytes())?;
    for c in ["tt", worst.0] {
        let curve = solver::iref_curve(&tab, &units, c, &sz)?;
        let i27 = solver::operating_point(&tab, &units, c, 27.0, &sz)?;
        let sim = predict::simulate_at(&dir.join("decomposition").join(c), &net, &s.name, s.vdd_v, &i27, c)?;
        md += &format!("| {c} | model | {} | {:.2} | {:.0} |\n", pct(&curve, i27.i), study::bowl(&curve)?.c2 * 1e6, solver::box_tc(&curve)?);
        md += &format!("| {c} | ngspice | {} | {:.2} | {:.0} |\n", pct(&sim.at, sim.i27), study::bowl(&sim.at)?.c2 * 1e6, sim.tc()?);
    }
    // 2. the search
    let mut tab = tab;
    for b in &bare.study_bias {
        for k in solver::BIAS_SERIES {
            for c in CORNERS {
                tab.load_curves(&solver::string_name(b, k), c)?;
            }
        }
    }
    let tab = tab;
    let cands = study::candidates(bare.study_bias.len());
    let chosen: Vec<&str> = CORNERS.iter().copied().filter(|c| *c != study::HELD_OUT).collect();
    let jobs = jobs.max(1);
    let results: Vec<Result<study::Outcome>> = std::thread::scope(|sc| {
        let handles: Vec<_> = (0..jobs)
            .map(|w| {
                let (tab, bare, cands) = (&tab, &bare, &cands);
                sc.spawn(move || cands.iter().enumerate().filter(|(k, _)| k % jobs == w).map(|(k, c)| (k, study::evaluate(tab, bare, c))).collect::<Vec<_>>())
            })
            .collect();
        let mut all: Vec<(usize, Result<study::Outcome>)> = handles.into_iter().flat_map(|h| h.join().expect("a search worker")).collect();
        all.sort_by_key(|x| x.0);
        all.into_iter().map(|x| x.1).collect()
    });
    let mut ok = Vec::new();
    let mut failed = Vec::new();
    for (c, r) in cands.iter().zip(results) {
        match r {
            Ok(o) => ok.push(o),
            Err(e) => failed.push(format!("{}: {e:#}", c.describe())),
        }
    }
    let ranked = study::rank(ok);
    md += &format!("\n## 2. The search\n\n{} candidates (study::candidates), each sized by the solver (continuous S7 and triode strength, Iref(27 C, tt) = {} nA and level about its null temperature) and predicted at the corners; the corner kept out of the choice, {}, enters neither the ranking nor this table. Ranked by the worst predicted box TC over {}, in three groups: drawable and trusted; drawable only; the rest. Drawable: a whole-unit drawing of the bias unit (m <= 8 strings of 4..8) meets the solved S7 within 15 %. Trusted: the triode strength within {:.2}..{:.2} of the tabled unit's (the model scales the tabled unit's current by it, while the kit's threshold moves with length). {} candidates found no solution (listed below the table).\n\n| rank | MN7 unit | MN3 | i_f3 | K | MN4 | MN6:MN5 strings | null (C) | S7 | drawable | triode strength | {} | worst (ppm/C) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        cands.len(), s.iref_na, study::HELD_OUT, chosen.join(", "), study::TRUSTED.0, study::TRUSTED.1, failed.len(), chosen.join(" | "));
    for (k, o) in ranked.iter().enumerate() {
        let c = &o.cand;
        let tcs: Vec<String> = CORNERS.iter().zip(&o.tc).filter(|(cn, _)| **cn != study::HELD_OUT).map(|(_, t)| format!("{t:.0}")).collect();
        let bu = &bare.study_bias[c.bias];
        let u = &bare.units[bu];
        md += &format!("| {} | {bu} ({} x {}) | {} x {} | {:.2} | {} | {} | {}:{} | {} | {:.4} | {} | {} | {} | {:.0} |\n", k + 1, u.w_um, u.l_um, c.m3, c.n3, o.i_f3, c.ratio, o.sizes.m4, c.m6, c.m5, c.t_null, o.s7, if o.drawable() { "yes".to_string() } else { format!("no ({:+.0} %)", (o.draw_err.exp() - 1.0) * 100.0) }, format!("{:.4}{}", o.sizes.scale, if o.trusted() { "" } else { " (untrusted)" }), tcs.join(" | "), o.worst_chosen());
    }
    for f in &failed {
        md += &format!("\n- no solution: {f}");
    }
    // the best few drawn in whole units and swept by ngspice at the chosen corners
    md += &format!("\n\n### The best three that ngspice sweeps whole, drawn and swept at {}\n\n| rank | MN7 | triode unit L (um) | model worst (ppm/C) | ngspice box TC {} | ngspice worst |\n|---|---|---|---|---|---|\n", chosen.join(", "), chosen.join(" / "));
    let mut best: Option<(f64, usize, spec::Spec, solver::Sizes, solver::Units)> = None;
    let mut swept = 0;
    for (k, o) in ranked.iter().take(study::TRIES).enumerate() {
        if swept == 3 {
            break;
        }
        let sweep = || -> Result<(spec::Spec, solver::Drawn, Vec<f64>, solver::Units)> {
            let mut d = study::variant(&bare, &o.cand)?;
            let cu = solver::loop_units(&d)?;
            let (w7, l7) = (d.units[&cu.bias].w_um, d.units[&cu.bias].l_um);
            let dr = solver::pick(&solver::drawings(&tab, &cu, &o.sizes, w7, l7, s.iref_na * 1e-9, &chosen, 3)?)?;
            d.sizing.get_mut("MN7").expect("MN7").m = dr.m7;
            d.sizing.get_mut("MN7").expect("MN7").s = dr.n7;
            d.units.get_mut(&units.triode).expect("unit").l_um = dr.l_nr;
            let net = dir.join(format!("rank{}", k + 1)).join("netlist.spice");
            write_atomic(&net, netlist::render(&d, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: candidate of rank {}", k + 1)).as_bytes())?;
            let mut sims = Vec::new();
            for c in &chosen {
                let g = solver::operating_point(&tab, &cu, c, 27.0, &dr.sizes)?;
                sims.push(predict::simulate_at(&dir.join(format!("rank{}", k + 1)).join(c), &net, &s.name, s.vdd_v, &g, c).with_context(|| format!("at {c}"))?.tc()?);
            }
            Ok((d, dr, sims, cu))
        };
        match sweep() {
            Ok((d, dr, sims, cu)) => {
                swept += 1;
                let w = sims.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
                md += &format!("| {} | {} x {} | {} | {:.0} | {} | {:.0} |\n", k + 1, dr.m7, dr.n7, dr.l_nr, dr.worst, sims.iter().map(|x| format!("{x:.0}")).collect::<Vec<_>>().join(" / "), w);
                if best.as_ref().map_or(true, |b| w < b.0) {
                    best = Some((w, k + 1, d, dr.sizes, cu));
                }
            }
            Err(e) => md += &format!("| {} | rejected: {} | | | | |\n", k + 1, format!("{e:#}").replace('|', "/")),
        }
    }
    // after the choice: the corner kept out of it
    let (w, k, d, dsz, cu) = best.context("no candidate was swept")?;
    let g = solver::operating_point(&tab, &cu, study::HELD_OUT, 27.0, &dsz)?;
    let net = dir.join(format!("rank{k}")).join("netlist.spice");
    let held = predict::simulate_at(&dir.join(format!("rank{k}")).join(study::HELD_OUT), &net, &s.name, s.vdd_v, &g, study::HELD_OUT)?.tc()?;
    let held_model = solver::box_tc(&solver::iref_curve(&tab, &cu, study::HELD_OUT, &dsz)?)?;
    md += &format!("\nChosen: rank {k} (least ngspice worst over the chosen corners, {w:.0} ppm/C): MN3 {} x {}, K = {}, MN6:MN5 {}:{}, null {} C, MN7 {} x {} of {}, triode unit L {} um.\n\nAfter the choice, the corner kept out of it, {}: {held:.0} ppm/C in ngspice, {held_model:.0} ppm/C predicted.\n",
        d.sizing["MN3"].m, d.sizing["MN3"].s, d.ptat(), d.sizing["MN6a"].m, d.sizing["MN5a"].m, d.null_temp_c.unwrap_or(f64::NAN), d.sizing["MN7"].m, d.sizing["MN7"].s, cu.bias, d.units[&units.triode].l_um, study::HELD_OUT);
    let out = build.join(&s.name).join("tc-study.md");
    write_atomic(&out, md.as_bytes())?;
    step(&format!("wrote {}", out.display()));
    Ok(())
}

fn model_curve(tab: &model::Tables, units: &solver::Units, sz: &solver::Sizes) -> Result<predict::Curve> {
    Ok(predict::Curve {
        i27: solver::operating_point(tab, units, "tt", 27.0, sz)?.i,
        at: solver::iref_curve(tab, units, "tt", sz)?,
    })
}

fn run_predict(build: &Path, spec_path: &Path, sizing: Option<&Path>) -> Result<()> {
    let s = load_sized(spec_path, sizing)?;
    let units = solver::loop_units(&s)?;
    let tab = solver::load_tables(&build.join("tables"), &s, &units)?;
    let sz = solver::sizes_of(&s, &tab)?;
    // the detuned sizing: MN7's unit 1.3 times as wide (S7 x 1.3), where the slope dominates
    let mut detuned = s.clone();
    detuned.units.get_mut(&s.sizing["MN7"].unit).expect("unit").w_um *= 1.3;
    let dir = build.join(&s.name).join("predict");
    let mut all = Vec::new();
    for (name, sp, sz) in [("final", &s, sz), ("detuned (S7 x 1.3)", &detuned, solver::Sizes { w7: sz.w7 * 1.3, ..sz })] {
        let d = dir.join(name.split(' ').next().expect("name"));
        let net = d.join("netlist.spice");
        write_atomic(&net, netlist::render(sp, netlist::Dialect::Lvs, "* generated by `ditsize predict`: the netlist it sweeps").as_bytes())?;
        let guess = solver::operating_point(&tab, &units, "tt", 27.0, &sz)?;
        let sim = predict::simulate(&d, &net, &s.name, s.vdd_v, &guess)?;
        let pred = model_curve(&tab, &units, &sz)?;
        let (pe, se) = (pred.ends(), sim.ends());
        println!(
            "predict, {name}: Iref(27 C) {:.2} nA model / {:.2} nA ngspice; box TC {:.0} / {:.0} ppm/C; ends {:+.2} % / {:+.2} % at -40 C, {:+.2} % / {:+.2} % at 85 C",
            pred.i27 * 1e9, sim.i27 * 1e9, pred.tc()?, sim.tc()?, pe.0 * 100.0, se.0 * 100.0, pe.1 * 100.0, se.1 * 100.0
        );
        for m in predict::compare(&pred, &sim)? {
            println!("predict MISS, {name}: {m}");
            all.push(format!("{name}: {m}"));
        }
    }
    if !all.is_empty() {
        anyhow::bail!("the model's prediction misses ngspice in {} figure(s)", all.len());
    }
    Ok(())
}

fn run_rc_check(build: &Path, spec_path: &Path, rc: &Path, c: &Path) -> Result<()> {
    let s = spec::load(spec_path)?;
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let dir = build.join(&s.name).join("rc-check");
    std::fs::create_dir_all(&dir)?;
    let netlist = |p: &Path| std::fs::canonicalize(p).with_context(|| format!("no netlist {} (signoff extract)", p.display()));
    let run = |name: &str, p: &Path, seed: Option<&[f64]>| -> Result<extraction::Op> {
        let log = predict::run_ngspice(&dir, name, &extraction::deck(&pdk, &netlist(p)?, &s.name, s.vdd_v, seed))?;
        extraction::parse_op(&log).with_context(|| format!("log {}", dir.join(format!("{name}.log")).display()))
    };
    let op_c = run("c", c, None)?;
    let op_rc = run("rc", rc, Some(&op_c.nets))?;
    println!("rc-check: {} at tt, 27 C, {} V: Iref {:.3} nA (R/C) / {:.3} nA (C); Idd {:.2} nA / {:.2} nA", s.name, s.vdd_v, op_rc.iref * 1e9, op_c.iref * 1e9, op_rc.idd * 1e9, op_c.idd * 1e9);
    let diffs = extraction::hold(&op_rc, &op_c)?;
    for (n, d) in diffs {
        println!("rc-check: {n} {:+.4} % (limit {} %)", d * 100.0, extraction::LIMIT * 100.0);
    }
    Ok(())
}

fn run_datasheet(spec_path: &Path, out: &Path, check: Option<&Path>) -> Result<()> {
    let name = spec::load(spec_path)?.name;
    let paths = ditsize::page::Paths::of(spec_path, &name, out);
    ditsize::page::run(&paths, &name, check)
}

// DELAY STAGE
// A spec with a [delay] table goes to src/delay/ at each stage it has.
fn delay_command(cli: &Cli) -> Option<Result<()>> {
    let is = |p: &Path| delay::is_delay(p).unwrap_or(false);
    match &cli.cmd {
        Cmd::Netlist { spec, sizing } if is(spec) => Some(run_delay_netlist(&cli.build, spec, sizing.as_deref())),
        Cmd::Solve { spec } if is(spec) => Some(run_delay_solve(&cli.build, spec)),
        Cmd::Centre { spec } if is(spec) => Some(run_delay_centre(&cli.build, spec)),
        Cmd::Tile { spec, sizing } if is(spec) => Some(run_delay_tile(&cli.build, spec, sizing.as_deref())),
        Cmd::Assemble { spec } if is(spec) => Some(run_delay_assemble(&cli.build, spec)),
        Cmd::CapTables { runs } => Some(delay::capacitance::run(runs, &cli.build.join("tables"))),
        Cmd::DelayPredict { spec, sizing, sim, runs, extracted } => Some(run_delay_predict(&cli.build, spec, sizing, sim, runs.as_deref(), extracted.as_deref())),
        Cmd::Resize { spec, sizing, extracted, sim, out, report } => Some(run_delay_resize(&cli.build, spec, sizing, extracted, sim, out, report.as_deref())),
        _ => None,
    }
}

fn run_delay_netlist(build: &Path, spec_path: &Path, sizing: Option<&Path>) -> Result<()> {
    let s = delay::load_sized(spec_path, sizing)?;
    let cmd = format!("ditsize netlist {} --sizing {}", spec_path.display(), sizing.expect("checked").display());
    let lvs = delay::netlist::render(&s, netlist::Dialect::Lvs, &format!("* generated by `{cmd}`: schematic and LVS netlist; do not edit"));
    let sim = delay::netlist::render(&s, netlist::Dialect::Ngspice, &format!("* generated by `{cmd}`: ngspice netlist; do not edit"));
    let list = netlist::unit_list(&s, &format!("# generated by `{cmd}`: unit transistors for magic/units.tcl"));
    for (p, text) in [
        (build.join("views").join(&s.name).join(format!("{}.spice", s.name)), lvs),
        (build.join(&s.name).join(format!("{}.ngspice.spice", s.name)), sim),
        (build.join(&s.name).join("units.txt"), list),
    ] {
        write_atomic(&p, text.as_bytes())?;
        step(&format!("wrote {}", p.display()));
    }
    Ok(())
}

fn run_delay_tile(build: &Path, spec_path: &Path, sizing: Option<&Path>) -> Result<()> {
    let s = delay::load_sized(spec_path, sizing)?;
    let tops = delay::topology::tops(&s.name);
    let arrays: Vec<(&circuit::Array, String)> = tops.iter().flat_map(|t| t.column.iter().map(|a| (a, t.cell.clone()))).collect();
    tile_arrays(build, &s, &tile_command(spec_path, sizing), &arrays, delay::topology::device)
}

fn run_delay_assemble(build: &Path, spec_path: &Path) -> Result<()> {
    let s = spec::load(spec_path)?;
    let cmd = format!("ditsize assemble {}", spec_path.display());
    for top in delay::topology::tops(&s.name) {
        let cells: Vec<String> = top.column.iter().map(|a| a.cell(&top.cell)).collect();
        assemble_top(build, &s.name, &cmd, &top.cell, &cells, top.trunks, delay::topology::RAILS, true)?;
    }
    Ok(())
}

fn delay_tables(build: &Path) -> Result<(model::Tables, delay::capacitance::CapTable)> {
    Ok((model::Tables::load(&build.join("tables"))?, delay::capacitance::CapTable::load(&build.join("tables"))?))
}

fn run_delay_solve(build: &Path, spec_path: &Path) -> Result<()> {
    let s = load(spec_path)?;
    let (mut tab, caps) = delay_tables(build)?;
    let solved = delay::solve::solve(&s, &mut tab, &caps, 3)?;
    let cmd = format!("ditsize solve {}", spec_path.display());
    let devices = delay::solve::devices(&s, &solved);
    let text = spec::sizing_text(&format!("# generated by `{cmd}`: the delay stage's N and load; do not edit"), &[], &devices.iter().map(|(d, z)| (*d, z)).collect::<Vec<_>>());
    let dir = build.join(&s.name);
    write_atomic(&dir.join("solve.toml"), text.as_bytes())?;
    write_atomic(&dir.join("solve.md"), delay::solve::report(&s, &solved, &cmd)?.as_bytes())?;
    let tt = solved.delays[0];
    step(&format!(
        "N = {}, load {} x {} and {} x {}: tpd {:.2} ns, skew {:.1} % at tt, 27 C; worst skew {:.1} %; wrote {}",
        solved.n, solved.load.mcn, s.delay.as_ref().expect("delay").load_n, solved.load.mcp, s.delay.as_ref().expect("delay").load_p,
        tt.tpd() * 1e9, tt.skew_pct(), solved.worst_skew(), dir.join("solve.toml").display()
    ));
    Ok(())
}

// The delay stage has no centring op: its sizing is the solver's, and the
// report is the solver's, under the names the netlist and views stages read.
fn run_delay_centre(build: &Path, spec_path: &Path) -> Result<()> {
    let name = spec::load(spec_path)?.name;
    let dir = build.join(&name);
    let solved = std::fs::read_to_string(dir.join("solve.toml")).with_context(|| format!("{}: no solve.toml (make solve)", dir.display()))?;
    let report = std::fs::read_to_string(dir.join("solve.md")).with_context(|| format!("{}: no solve.md (make solve)", dir.display()))?;
    let s = delay::load_sized(spec_path, Some(&dir.join("solve.toml")))?;
    let body: String = solved.lines().skip(1).map(|l| format!("{l}\n")).collect();
    let sizing = format!("# generated by `ditsize centre {}`: the solver's sizing of {} (no centring op for a delay stage); do not edit\n{body}", spec_path.display(), s.name);
    write_atomic(&dir.join("sizing.toml"), sizing.as_bytes())?;
    let rp = build.join("views").join(&s.name).join(format!("{}-sizing.md", s.name));
    write_atomic(&rp, report.as_bytes())?;
    step(&format!("wrote {} and {}", dir.join("sizing.toml").display(), rp.display()));
    Ok(())
}

fn run_delay_predict(build: &Path, spec_path: &Path, sizing: &Path, sim: &[PathBuf], runs: Option<&Path>, extracted: Option<&Path>) -> Result<()> {
    let s = delay::load_sized(spec_path, Some(sizing))?;
    let wiring = extracted.map(|p| delay::wiring::load(p, &s.name)).transpose()?;
    if let (Some(w), Some(p)) = (&wiring, extracted) {
        println!("delay-predict: {} from {} on every stage", w.describe(), p.display());
    }
    let wire_f = wiring.map_or(0.0, |w| w.wire_f());
    let (mut tab, caps) = delay_tables(build)?;
    let mut logs = Vec::new();
    for p in sim {
        let text = std::fs::read_to_string(p).with_context(|| format!("{}: cannot read the bench's output", p.display()))?;
        logs.extend(delay::check::parse_sim(&text, &p.display().to_string())?);
    }
    if let Some(dir) = runs {
        logs.extend(delay::check::read_runs(dir)?);
    }
    let n = delay::topology::ratio(&s);
    let d = delay::model::Drawing::of(&s, 1)?;
    let d = delay::model::Drawing { strength: [d.strength[0] * n, d.strength[1], d.strength[2] * n, d.strength[3]], ..d };
    delay::solve::load_units(&mut tab, &d)?;
    let load = delay::model::Load { mcn: s.sizing["MCN"].m, mcp: s.sizing["MCP"].m, wire_f };
    let pts: Vec<(String, f64)> = logs.iter().map(|r| (r.corner.clone(), r.temp_c)).collect();
    let mut chains = delay::model::chains(&s, &tab, &caps, &d, &pts, 3)?;
    if let Some(w) = &wiring {
        chains = w.onto(chains);
    }
    let pred = chains
        .iter()
        .map(|c| c.delay(&load).map(|x| delay::check::Row { corner: c.corner.clone(), temp_c: c.temp_c, tpd_ns: x.tpd() * 1e9, skew_pct: x.skew_pct() }))
        .collect::<Result<Vec<_>>>()?;
    let (mut lines, mut misses) = delay::check::hold(&pred, &logs)?;
    let tt = chains.iter().find(|c| c.corner == "tt" && c.temp_c == 27.0).context("no tt, 27 C among the bench's points")?;
    let model_op = delay::check::Op { vbn: tt.vbn, vbp: tt.vbp, trip: tt.trip_point()? };
    let dir = build.join(&s.name).join("delay-predict");
    let net = dir.join("netlist.spice");
    write_atomic(&net, delay::netlist::render(&s, netlist::Dialect::Ngspice, "* generated by `ditsize delay-predict`: the netlist of its op").as_bytes())?;
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let net = std::fs::canonicalize(&net)?;
    let log = predict::run_ngspice(&dir, "op", &delay::check::op_deck(&pdk, &net, &s.name, &delay::topology::bias_cell(&s.name), s.vdd_v, s.iref_na))?;
    let sim_op = delay::check::parse_op(&log).with_context(|| format!("log {}", dir.join("op.log").display()))?;
    let (l2, m2) = delay::check::hold_op(&model_op, &sim_op);
    lines.extend(l2);
    misses.extend(m2);
    for l in lines {
        println!("delay-predict: {l}");
    }
    for m in &misses {
        println!("delay-predict MISS: {m}");
    }
    if !misses.is_empty() {
        anyhow::bail!("the delay model misses the bench in {} figure(s)", misses.len());
    }
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    let r = if let Some(r) = delay_command(&cli) { r } else { match &cli.cmd {
        Cmd::Netlist { spec, sizing } => run_netlist(&cli.build, spec, sizing.as_deref()),
        Cmd::Tile { spec, sizing } => run_tile(&cli.build, spec, sizing.as_deref()),
        Cmd::Assemble { spec } => run_assemble(&cli.build, spec),
        Cmd::Symbol { spec } => run_symbol(&cli.build, spec),
        Cmd::Characterise { spec, netlist } => run_characterise(&cli.build, spec, netlist),
        Cmd::ModelCheck { spec, netlist, va, values } => run_model_check(&cli.build, spec, netlist, va, values),
        Cmd::Tables { runs, mismatch } => ditsize::tables::run(runs, mismatch, &cli.build.join("tables")),
        Cmd::Example => example::run(&example::PAPER_INPUTS).map(|t| print!("{t}")),
        Cmd::Solve { spec } => run_solve(&cli.build, spec),
        Cmd::Predict { spec, sizing } => run_predict(&cli.build, spec, sizing.as_deref()),
        Cmd::Centre { spec } => run_centre(&cli.build, spec),
        Cmd::RcCheck { spec, rc, c } => run_rc_check(&cli.build, spec, rc, c),
        Cmd::Budget { spec, sizing, mc, mc_tc } => run_budget(&cli.build, spec, sizing, mc, mc_tc),
        Cmd::Study { spec, sizing, jobs } => run_study(&cli.build, spec, sizing, *jobs),
        Cmd::Datasheet { spec, out, check } => run_datasheet(spec, out, check.as_deref()),
        Cmd::CheckLayout { gds } => (|| {
            let mut bad = Vec::new();
            for g in gds {
                match check::check_file(g) {
                    Ok(lines) => lines.iter().for_each(|l| println!("layout check: {l}")),
                    Err(e) => bad.push(format!("{e:#}")),
                }
            }
            if bad.is_empty() {
                Ok(())
            } else {
                for b in &bad {
                    for l in b.lines() {
                        println!("layout check FAIL: {l}");
                    }
                }
                anyhow::bail!("layout check failed")
            }
        })(),
        Cmd::RingCheck { ring, delay } => run_ring_check(ring, delay),
        Cmd::CapTables { .. } | Cmd::DelayPredict { .. } | Cmd::Resize { .. } => unreachable!("the delay stage's commands"),
    } };
    if let Err(e) = r {
        eprintln!("ditsize: error: {e:#}");
        std::process::exit(1);
    }
}

fn run_delay_resize(build: &Path, spec_path: &Path, sizing: &Path, extracted: &Path, sim: &Path, out: &Path, report: Option<&Path>) -> Result<()> {
    let s = delay::load_sized(spec_path, Some(sizing))?;
    let wiring = delay::wiring::load(extracted, &s.name)?;
    let text = std::fs::read_to_string(sim).with_context(|| format!("{}: cannot read the bench's output", sim.display()))?;
    let bench = delay::check::tt_nominal(&delay::check::parse_sim(&text, &sim.display().to_string())?, &sim.display().to_string())?;
    let (mut tab, caps) = delay_tables(build)?;
    let pass = delay::resize::resize(&s, &mut tab, &caps, wiring, bench.tpd_ns * 1e-9, 3)?;
    let cmd = format!(
        "ditsize resize {} --sizing {} --extracted {} --sim {} --out {}",
        spec_path.display(),
        sizing.display(),
        extracted.display(),
        sim.display(),
        out.display()
    );
    let devices = delay::resize::devices(&s, &pass)?;
    let text = spec::sizing_text(&format!("# generated by `{cmd}`: the delay stage's N and load; do not edit"), &[], &devices.iter().map(|(d, z)| (*d, z)).collect::<Vec<_>>());
    write_atomic(out, text.as_bytes())?;
    if let Some(p) = report {
        let existing = if p.exists() { Some(std::fs::read_to_string(p).with_context(|| format!("{}: cannot read the report", p.display()))?) } else { None };
        let md = delay::resize::report(&s, existing.as_deref(), &extracted.display().to_string(), &pass).with_context(|| format!("{}", p.display()))?;
        write_atomic(p, md.as_bytes())?;
    }
    println!("{}", delay::resize::line(&s, &pass));
    Ok(())
}

fn run_ring_check(ring: &Path, delay: &Path) -> Result<()> {
    let read = |p: &Path| std::fs::read_to_string(p).with_context(|| format!("{}: cannot read the bench's output", p.display()));
    let rings = delay::ring::parse_ring(&read(ring)?, &ring.display().to_string())?;
    let delays = delay::check::parse_sim(&read(delay)?, &delay.display().to_string())?;
    let (lines, misses) = delay::ring::hold(&rings, &delays)?;
    for l in lines {
        println!("ring-check: {l}");
    }
    for m in &misses {
        println!("ring-check MISS: {m}");
    }
    if !misses.is_empty() {
        anyhow::bail!("the ring's frequency misses 1/(10 tpd) by more than {} %", delay::ring::TOL * 100.0);
    }
    Ok(())
}
