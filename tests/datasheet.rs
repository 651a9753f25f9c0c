use ditsize::datasheet::{self as ds, Limits, Report, Value};

const CASES: &str = "tests/cases/datasheet";

fn case(file: &str) -> String {
    std::fs::read_to_string(format!("{CASES}/{file}")).unwrap()
}

fn limits() -> Limits {
    let t: toml::Table = case("limits.toml").parse().unwrap();
    ds::parse_limits(&[t]).unwrap()
}

fn values() -> Vec<Value> {
    ds::parse_values(&case("values.csv")).unwrap()
}

fn report() -> Report {
    ds::parse_report(&case("report.json"), "iref100n").unwrap()
}

fn without(text: &str, line: &str) -> String {
    assert!(text.lines().any(|l| l == line), "no line '{line}'");
    text.lines().filter(|l| *l != line).map(|l| format!("{l}\n")).collect()
}

fn err(r: anyhow::Result<impl std::fmt::Debug>) -> String {
    format!("{:#}", r.expect_err("must fail"))
}

// PICKING

#[test]
fn extremes_in_both_orders() {
    let up = vec![(1.0, "tt".to_string()), (2.0, "ss".to_string())];
    let down: Vec<_> = up.iter().rev().cloned().collect();
    for v in [up, down] {
        let e = ds::extremes(&v).unwrap();
        assert_eq!((e.least, e.least_at.as_str()), (1.0, "tt"));
        assert_eq!((e.greatest, e.greatest_at.as_str()), (2.0, "ss"));
    }
}

#[test]
fn extremes_of_three_with_the_extreme_in_the_middle() {
    let v = vec![(5.0, "a".to_string()), (-3.0, "b".to_string()), (4.0, "c".to_string())];
    let e = ds::extremes(&v).unwrap();
    assert_eq!((e.least, e.least_at.as_str(), e.greatest, e.greatest_at.as_str()), (-3.0, "b", 5.0, "a"));
}

#[test]
fn extremes_of_nothing_fail() {
    assert!(err(ds::extremes(&[])).contains("no values"));
}

#[test]
fn a_value_just_past_each_limit_misses() {
    let l = limits();
    let iref = l.rows.iter().find(|r| r.name == "iref").unwrap();
    assert!(ds::within(iref, 90.0) && ds::within(iref, 110.0));
    assert!(!ds::within(iref, 89.999) && !ds::within(iref, 110.001));
}

#[test]
fn the_table_picks_each_rows_extremes_and_typical() {
    let t = ds::electrical(&limits(), &values(), &report()).unwrap();
    let row = |n: &str| t.iter().find(|l| l.row.name == n).unwrap();
    let alive = row("alive");
    assert_eq!((alive.extremes.least, alive.extremes.least_at.as_str()), (94.0, "ss temp=-40 vdd=1.62"));
    assert_eq!((alive.extremes.greatest, alive.extremes.greatest_at.as_str()), (101.5, "tt temp=27 vdd=1.98"));
    assert_eq!(alive.count, 8);
    assert!(alive.met && alive.typical.is_none(), "the row has no point at 1.8 V");
    let tc = row("tc");
    assert_eq!((tc.extremes.greatest_at.as_str(), tc.typical), ("ss", Some(195.372)));
    let idd = row("idd");
    assert_eq!((idd.extremes.greatest, idd.typical), (441.591, Some(441.591)));
    let samples = row("tc_samples");
    assert!((samples.typical.unwrap() - (230.046 + 210.326 + 243.744) / 3.0).abs() < 1e-9);
    assert!(!row("tc_stretch").met);
}

#[test]
fn the_worst_value_follows_the_limit() {
    let t = ds::electrical(&limits(), &values(), &report()).unwrap();
    let row = |n: &str| t.iter().find(|l| l.row.name == n).unwrap().worst();
    assert_eq!(row("alive"), 94.0);
    assert_eq!(row("tc"), 204.52);
}

// MISSING AND GARBLED INPUT

#[test]
fn a_corner_missing_from_the_values_fails() {
    let v = ds::parse_values(&without(&case("values.csv"), "tc,ss,204.52,ppm/C,layout")).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("row tc: values.csv has no value at ss"));
}

#[test]
fn a_temperature_and_supply_missing_from_the_values_fails() {
    let v = ds::parse_values(&without(&case("values.csv"), "alive,ss temp=27 vdd=1.98,100.9,nA,layout")).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("no value at ss temp=27 vdd=1.98"));
}

#[test]
fn a_missing_sample_fails() {
    let v = ds::parse_values(&without(&case("values.csv"), "tc_samples,tt sample 2,210.326,ppm/C,layout")).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("no value at tt sample 2"));
}

#[test]
fn a_row_without_values_fails() {
    let text: String = case("values.csv").lines().filter(|l| !l.starts_with("idd,")).map(|l| format!("{l}\n")).collect();
    let v = ds::parse_values(&text).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("row idd: values.csv holds no value"));
}

#[test]
fn a_value_at_an_extra_place_fails() {
    let text = case("values.csv") + "tc,ff,204.52,ppm/C,layout\n";
    let v = ds::parse_values(&text).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("row tc: values.csv holds a value at ff, where the row asks for none"));
    let text = case("values.csv") + "tc_samples,tt sample 4,210.0,ppm/C,layout\n";
    let v = ds::parse_values(&text).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("at tt sample 4, where the row asks for none"));
}

#[test]
fn a_figure_printed_twice_at_a_place_counts_once() {
    let text = case("values.csv") + "tc,ss,204.5199,ppm/C,layout\n";
    let v = ds::parse_values(&text).unwrap();
    let t = ds::electrical(&limits(), &v, &report()).unwrap();
    let tc = t.iter().find(|l| l.row.name == "tc").unwrap();
    assert_eq!((tc.count, tc.extremes.greatest, tc.extremes.greatest_at.as_str()), (2, 204.52, "ss"));
}

#[test]
fn a_second_printing_past_the_limit_misses() {
    let text = case("values.csv") + "tc,ss,300.01,ppm/C,layout\n";
    let v = ds::parse_values(&text).unwrap();
    let r = ds::parse_report(&case("report.json").replace("\"spec.tc\": 204.52", "\"spec.tc\": 300.01").replace("{\"name\": \"tc\", \"status\": \"pass\"", "{\"name\": \"tc\", \"status\": \"fail\""), "iref100n").unwrap();
    let t = ds::electrical(&limits(), &v, &r).unwrap();
    assert!(!t.iter().find(|l| l.row.name == "tc").unwrap().met);
}

#[test]
fn a_report_that_disagrees_with_the_values_fails() {
    let text = case("report.json").replace("{\"name\": \"tc\", \"status\": \"pass\"", "{\"name\": \"tc\", \"status\": \"fail\"");
    let r = ds::parse_report(&text, "iref100n").unwrap();
    assert!(err(ds::electrical(&limits(), &values(), &r)).contains("row tc: report.json says missed"));
    let text = case("report.json").replace("\"spec.tc\": 204.52", "\"spec.tc\": 195.372");
    let r = ds::parse_report(&text, "iref100n").unwrap();
    assert!(err(ds::electrical(&limits(), &values(), &r)).contains("worst value"));
}

#[test]
fn a_stretch_row_the_report_does_not_judge_fails() {
    let text = case("report.json").replace("stretch row tc_stretch, missed", "stretch row tc_stretch, not measured");
    let r = ds::parse_report(&text, "iref100n").unwrap();
    assert!(err(ds::electrical(&limits(), &values(), &r)).contains("tc_stretch"));
}

#[test]
fn a_garbled_report_fails() {
    let text = case("report.json");
    assert!(err(ds::parse_report(&text[..text.len() / 2], "iref100n")).contains("not signoff's report"));
    assert!(err(ds::parse_report(&text.replace("\"lef\"", "\"lef_old\""), "iref100n")).contains("no check lef"));
    assert!(err(ds::parse_report(&text, "iref150n")).contains("not of iref150n"));
    assert!(ds::parse_report("", "iref100n").is_err());
}

#[test]
fn garbled_values_fail() {
    let text = case("values.csv");
    assert!(err(ds::parse_values(&text.replace("tc,ss,204.52", "tc,ss,2O4.52"))).contains("'2O4.52' is not a number"));
    assert!(err(ds::parse_values(&text.replace("tc,ss,204.52,ppm/C,layout", "tc,ss,204.52"))).contains("3 fields, not 5"));
    assert!(err(ds::parse_values(&text.replace("row,where", "row;where"))).contains("header"));
    assert!(err(ds::parse_values(&text.replace("3 samples\",", "3 samples,"))).contains("unclosed quote"));
    assert!(err(ds::parse_values(&text.replace("tc,ss,204.52", "tc,ss,nan"))).contains("is NaN"));
    assert!(ds::parse_values("").is_err());
    assert!(ds::parse_values("row,where,value,unit,netlist\n").is_err());
}

#[test]
fn a_garbled_place_fails() {
    let text = case("values.csv").replace("alive,ss temp=27 vdd=1.62", "alive,ss temp=hot vdd=1.62");
    let v = ds::parse_values(&text).unwrap();
    assert!(err(ds::electrical(&limits(), &v, &report())).contains("temp=hot is not a number"));
}

#[test]
fn sweeps_and_logs_are_read_or_fail() {
    let s = ds::parse_sweep(&case("sweep.txt")).unwrap();
    assert_eq!(s.len(), 3);
    assert_eq!(s[0], (-40.0, 102.05808014));
    assert!(err(ds::parse_sweep(&case("sweep_nan.txt"))).contains("line 3"));
    assert!(ds::parse_sweep("header only\n").is_err());
    assert_eq!(ds::log_figure("Note: x\niref_na = 97.5426\n", "iref_na").unwrap(), 97.5426);
    assert!(err(ds::log_figure("iref_na = \n", "iref_na")).contains("not a number"));
    assert!(err(ds::log_figure("idd_na = 400\n", "iref_na")).contains("prints no iref_na"));
}

// PRINTING AND COMPARING

#[test]
fn figures_print_to_four_significant_digits() {
    assert_eq!(ds::fmt(100.023), "100.0");
    assert_eq!(ds::fmt(217.482), "217.5");
    assert_eq!(ds::fmt(0.18034), "0.1803");
    assert_eq!(ds::fmt(0.000202835), "0.0002028");
    assert_eq!(ds::fmt(91912.4124), "91912");
    assert_eq!(ds::fmt(-31.857), "-31.86");
    assert_eq!(ds::fmt(-40.0), "-40.00");
    assert_eq!(ds::fmt(0.0), "0");
}

#[test]
fn places_read_as_words() {
    assert_eq!(ds::say_place("sf temp=-40 vdd=1.62"), "sf, -40 °C, 1.62 V");
    assert_eq!(ds::say_place("tt sample 7"), "tt, sample 7");
    assert_eq!(ds::say_place("tt, sigma/mean of 30 samples"), "tt, sigma/mean of 30 samples");
}

#[test]
fn a_figure_within_its_printed_precision_passes() {
    ds::compare("| tc | 217.5 | sf, -40 °C |", "| tc | 217.6 | sf, -40 °C |", None).unwrap();
    ds::compare("| tc | 217.5 | sf, -40 °C |", "| tc | 217.4 | sf, -40 °C |", None).unwrap();
    ds::compare("area 91912 um2", "area 91913 um2", None).unwrap();
}

#[test]
fn a_figure_beyond_its_printed_precision_fails() {
    assert!(ds::compare("| tc | 217.5 |", "| tc | 217.7 |", None).is_err());
    assert!(ds::compare("| tc | 217.5 |", "| tc | 217.3 |", None).is_err());
    assert!(ds::compare("| idd | 0.0002028 |", "| idd | 0.0002030 |", None).is_err());
    assert!(ds::compare("at -40 °C", "at 40 °C", None).is_err());
}

#[test]
fn changed_words_or_lines_fail() {
    assert!(ds::compare("| tc | 217.5 | met |", "| tc | 217.5 | missed |", None).is_err());
    assert!(ds::compare("| tc | 217.5 | sf |", "| tc | 217.5 | fs |", None).is_err());
    assert!(ds::compare("a\nb\n", "a\n", None).is_err());
    assert!(ds::compare("a\n", "a\nb\n", None).is_err());
}

#[test]
fn the_run_section_is_not_compared() {
    let a = "# x\n| 1.0 |\n## The run\non commit abc123\n";
    let b = "# x\n| 1.0 |\n## The run\non commit def456, another text\n";
    ds::compare(a, b, Some(("## The run", "## "))).unwrap();
    assert!(ds::compare(a, b, None).is_err());
}

// PLOTS

#[test]
fn histogram_bins_hold_every_value_once() {
    let (lo, width, n) = ditsize::plots::bins(&[3.0, 1.0, 2.0, 2.5], 2).unwrap();
    assert_eq!((lo, width, n), (1.0, 1.0, vec![1, 3]));
    let (_, _, n) = ditsize::plots::bins(&[1.0, 3.0, 2.0, 2.5], 2).unwrap();
    assert_eq!(n, vec![1, 3]);
    let (_, width, n) = ditsize::plots::bins(&[5.0, 5.0, 5.0], 4).unwrap();
    assert!(width > 0.0 && n.iter().sum::<usize>() == 3);
    assert!(ditsize::plots::bins(&[], 4).is_err());
    assert!(ditsize::plots::bins(&[f64::NAN], 4).is_err());
}

#[test]
fn a_plot_names_its_generator_first_and_carries_its_data() {
    let s = ditsize::plots::Series { label: "tt".to_string(), points: vec![(-40.0, 102.058), (85.0, 102.265)] };
    let svg = ditsize::plots::lines("generated by a test", "Iref", "T", "I", &[s]).unwrap();
    assert!(svg.starts_with("<!-- generated by a test -->\n<!-- data\ntt: -40.00 102.1; 85.00 102.3;\n-->\n<svg"));
    assert!(ditsize::plots::lines("a -- b", "Iref", "T", "I", &[]).is_err());
}
