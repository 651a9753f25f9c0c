//! The datasheet's plots as SVG, drawn with plotters. Each file carries the
//! plotted values in a comment, printed as the page prints its figures, so
//! that a regenerated plot is held against the committed one by its data.

use crate::datasheet::fmt;
use anyhow::{anyhow, bail, Result};
use plotters::prelude::*;

pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

const SIZE: (u32, u32) = (640, 400);
const COLOURS: [RGBColor; 6] = [
    RGBColor(0, 0, 0),
    RGBColor(0, 90, 200),
    RGBColor(200, 30, 40),
    RGBColor(20, 140, 60),
    RGBColor(230, 120, 0),
    RGBColor(130, 60, 170),
];
const GRID: RGBColor = RGBColor(225, 225, 225);

fn span(values: impl Iterator<Item = f64>, pad: f64) -> Result<(f64, f64)> {
    let (lo, hi) = values.fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), v| (a.min(v), b.max(v)));
    if !lo.is_finite() || !hi.is_finite() {
        bail!("nothing to plot");
    }
    let d = if hi > lo { (hi - lo) * pad } else { lo.abs().max(1.0) * 0.05 };
    Ok((lo - d, hi + d))
}

fn data_comment(series: &[Series]) -> String {
    let mut s = String::from("<!-- data\n");
    for se in series {
        s += &format!("{}:", se.label);
        for (x, y) in &se.points {
            s += &format!(" {} {};", fmt(*x), fmt(*y));
        }
        s += "\n";
    }
    s + "-->\n"
}

fn finish(header: &str, body: String, series: &[Series]) -> Result<String> {
    if header.contains("--") {
        bail!("an SVG comment cannot hold '--'");
    }
    let start = body.find("<svg").ok_or_else(|| anyhow!("plotters wrote no <svg> element"))?;
    Ok(format!("<!-- {header} -->\n{}{}", data_comment(series), &body[start..]))
}

/// Lines of y against x, one a series, with a legend.
pub fn lines(header: &str, title: &str, x_desc: &str, y_desc: &str, series: &[Series]) -> Result<String> {
    if series.iter().any(|s| s.points.is_empty()) {
        bail!("{title}: a series without points");
    }
    let x = span(series.iter().flat_map(|s| s.points.iter().map(|p| p.0)), 0.0)?;
    let y = span(series.iter().flat_map(|s| s.points.iter().map(|p| p.1)), 0.08)?;
    // headroom above the curves for the legend
    let y = (y.0, y.1 + (y.1 - y.0) * 0.4);
    let mut body = String::new();
    {
        let root = SVGBackend::with_string(&mut body, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 18))
            .margin(12)
            .x_label_area_size(42)
            .y_label_area_size(64)
            .build_cartesian_2d(x.0..x.1, y.0..y.1)?;
        chart.configure_mesh().x_desc(x_desc).y_desc(y_desc).bold_line_style(GRID).max_light_lines(0).draw()?;
        for (k, s) in series.iter().enumerate() {
            let colour = COLOURS[k % COLOURS.len()];
            chart
                .draw_series(LineSeries::new(s.points.iter().copied(), colour.stroke_width(2)))?
                .label(s.label.clone())
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], colour.stroke_width(2)));
        }
        chart.configure_series_labels().position(SeriesLabelPosition::UpperRight).background_style(WHITE.mix(0.85)).border_style(BLACK).draw()?;
        root.present()?;
    }
    finish(header, body, series)
}

/// Bins of equal width over the values' range; counts a bin.
pub fn bins(values: &[f64], count: usize) -> Result<(f64, f64, Vec<usize>)> {
    if values.is_empty() || count == 0 {
        bail!("no values to bin");
    }
    let (lo, hi) = span(values.iter().copied(), 0.0)?;
    let width = (hi - lo) / count as f64;
    let mut n = vec![0usize; count];
    for v in values {
        let k = if width > 0.0 { (((v - lo) / width) as usize).min(count - 1) } else { 0 };
        n[k] += 1;
    }
    Ok((lo, width, n))
}

/// A histogram of the values in `count` bins.
pub fn histogram(header: &str, title: &str, x_desc: &str, values: &[f64], count: usize) -> Result<String> {
    let (lo, width, n) = bins(values, count)?;
    let top = *n.iter().max().unwrap_or(&1) as f64;
    let x = (lo - width, lo + width * (count as f64 + 1.0));
    let mut body = String::new();
    {
        let root = SVGBackend::with_string(&mut body, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 18))
            .margin(12)
            .x_label_area_size(42)
            .y_label_area_size(48)
            .build_cartesian_2d(x.0..x.1, 0.0..top * 1.15)?;
        chart.configure_mesh().x_desc(x_desc).y_desc("samples").y_label_formatter(&|v| format!("{v:.0}")).bold_line_style(GRID).max_light_lines(0).draw()?;
        chart.draw_series(n.iter().enumerate().map(|(k, c)| {
            let x0 = lo + width * k as f64;
            Rectangle::new([(x0, 0.0), (x0 + width, *c as f64)], COLOURS[1].mix(0.7).filled())
        }))?;
        root.present()?;
    }
    let series = [Series { label: "samples".to_string(), points: values.iter().enumerate().map(|(k, v)| ((k + 1) as f64, *v)).collect() }];
    finish(header, body, &series)
}
