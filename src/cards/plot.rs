use std::fs;
use std::ops::Range;
use std::path::Path;
use std::sync::OnceLock;

use anyhow::{Context, Result, anyhow, bail};
use plotters::coord::ranged1d::{Ranged, ValueFormatter};
use plotters::coord::types::RangedCoordf64;
use plotters::element::DashedPathElement;
use plotters::prelude::*;
use plotters::style::register_font;
use plotters::style::text_anchor::{HPos, Pos, VPos};

/// One curve of one bias: the same x for kit and card.
pub struct Curve {
    pub label: String,
    pub x: Vec<f64>,
    pub kit: Vec<f64>,
    pub card: Vec<f64>,
}

/// One panel: a family of curves on one axis pair.
pub struct Panel {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub log_y: bool,
    pub curves: Vec<Curve>,
    pub worst: Option<Worst>,
}

/// The point of largest error, marked on its panel with a circle and a short text.
pub struct Worst {
    pub x: f64,
    pub y: f64,
    pub text: String,
}

// LAYOUT
const PANEL_WIDTH: u32 = 600;
const PANEL_HEIGHT: u32 = 450;
const TITLE_HEIGHT: u32 = 44;
const MARGIN: f64 = 0.05; // of the span, each side of a linear axis

// CURVE STYLE
const KIT_SHADE: f64 = 0.35; // opacity of the wide kit line under the card dashes
const KIT_WIDTH: u32 = 5;
const CARD_WIDTH: u32 = 2;

// FONT
const FONT_FAMILY: &str = "sans-serif";
const FONT_FILE: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
const FONT_PACKAGE: &str = "fonts-dejavu-core";

// Kit and card of one bias share a colour, so the palette is indexed by curve.
const COLOURS: [RGBColor; 8] = [
    RGBColor(31, 119, 180),
    RGBColor(214, 39, 40),
    RGBColor(44, 160, 44),
    RGBColor(255, 127, 14),
    RGBColor(148, 103, 189),
    RGBColor(140, 86, 75),
    RGBColor(227, 119, 194),
    RGBColor(23, 190, 207),
];

/// Draws the panels in a grid of `columns` columns (rows follow), with a title on top, into a PNG.
pub fn write_png(path: &Path, title: &str, columns: usize, panels: &[Panel]) -> Result<()> {
    if panels.is_empty() {
        bail!("plot {} has no panels", path.display());
    }
    if columns == 0 {
        bail!("plot {} needs one or more columns", path.display());
    }
    if path.extension().is_none_or(|extension| !extension.eq_ignore_ascii_case("png")) {
        bail!("plot {} must be named *.png, because the encoder follows the extension", path.display());
    }
    let frames = panels.iter().map(Frame::new).collect::<Result<Vec<_>>>()?;
    register_sans()?;

    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).with_context(|| format!("cannot create folder {}", parent.display()))?;
    }

    let columns = columns.min(frames.len());
    let rows = frames.len().div_ceil(columns);
    let size = (columns as u32 * PANEL_WIDTH, TITLE_HEIGHT + rows as u32 * PANEL_HEIGHT);
    draw(path, title, size, (rows, columns), &frames).with_context(|| format!("cannot write plot {}", path.display()))
}

// FONT REGISTRATION

// The font bytes are leaked once, because plotters keeps a 'static reference to them.
fn register_sans() -> Result<()> {
    static REGISTERED: OnceLock<Result<(), String>> = OnceLock::new();
    let outcome = REGISTERED.get_or_init(|| {
        let bytes = fs::read(FONT_FILE)
            .map_err(|error| format!("cannot read font {FONT_FILE} ({error}), which the Debian package {FONT_PACKAGE} installs"))?;
        let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
        register_font(FONT_FAMILY, FontStyle::Normal, bytes)
            .map_err(|_| format!("font {FONT_FILE} cannot be parsed, so reinstall the Debian package {FONT_PACKAGE}"))
    });
    outcome.clone().map_err(|message| anyhow!(message))
}

// PANEL DATA

type Run = Vec<(f64, f64)>;

struct Trace<'a> {
    label: &'a str,
    kit: Vec<Run>,
    card: Vec<Run>,
}

struct Frame<'a> {
    panel: &'a Panel,
    traces: Vec<Trace<'a>>,
    x: Range<f64>,
    y: Range<f64>,
    worst: Option<(f64, f64)>,
    legend: SeriesLabelPosition,
}

impl<'a> Frame<'a> {
    fn new(panel: &'a Panel) -> Result<Self> {
        let title = &panel.title;
        if panel.curves.is_empty() {
            bail!("panel '{title}' has no curves");
        }

        // Checks
        for curve in &panel.curves {
            let label = &curve.label;
            let (x, kit, card) = (curve.x.len(), curve.kit.len(), curve.card.len());
            if x != kit || x != card {
                bail!("panel '{title}', curve '{label}': x, kit and card hold {x}, {kit} and {card} points");
            }
            if x == 0 {
                bail!("panel '{title}', curve '{label}' has no points");
            }
            for (name, values) in [("x", &curve.x), ("kit", &curve.kit), ("card", &curve.card)] {
                if let Some(index) = values.iter().position(|value| !value.is_finite()) {
                    bail!("panel '{title}', curve '{label}': {name} point {index} is {}", values[index]);
                }
            }
        }
        if let Some(worst) = &panel.worst {
            if !worst.x.is_finite() || !worst.y.is_finite() {
                bail!("panel '{title}': the worst point ({}, {}) is not finite", worst.x, worst.y);
            }
        }

        // Points on the axis
        let traces: Vec<Trace> = panel
            .curves
            .iter()
            .map(|curve| Trace {
                label: &curve.label,
                kit: runs(&curve.x, &curve.kit, panel.log_y),
                card: runs(&curve.x, &curve.card, panel.log_y),
            })
            .collect();
        let worst = panel
            .worst
            .as_ref()
            .map(|worst| (worst.x, if panel.log_y { worst.y.abs() } else { worst.y }))
            .filter(|&(_, y)| !panel.log_y || y > 0.0);
        let points: Vec<(f64, f64)> = traces
            .iter()
            .flat_map(|trace| trace.kit.iter().chain(&trace.card))
            .flatten()
            .copied()
            .chain(worst)
            .collect();
        if points.is_empty() {
            bail!("panel '{title}' holds only zeros, which a log axis cannot show");
        }

        // Axis ranges
        let (x_low, x_high) = extent(points.iter().map(|point| point.0));
        let (y_low, y_high) = extent(points.iter().map(|point| point.1));
        let x = linear_range(x_low, x_high);
        let y = if panel.log_y { decade_range(y_low, y_high) } else { linear_range(y_low, y_high) };
        let legend = quiet_corner(&points, &x, &y, panel.log_y);

        Ok(Self { panel, traces, x, y, worst, legend })
    }

    /// Place of a point within the plot, 0 to 1 on both axes.
    fn unit(&self, (x, y): (f64, f64)) -> (f64, f64) {
        unit(&self.x, &self.y, self.panel.log_y, (x, y))
    }
}

// On a log axis |y| is plotted, and a point of zero splits the curve there.
fn runs(x: &[f64], y: &[f64], log_y: bool) -> Vec<Run> {
    if !log_y {
        return vec![x.iter().copied().zip(y.iter().copied()).collect()];
    }
    let mut runs = Vec::new();
    let mut run = Run::new();
    for (&x, &y) in x.iter().zip(y) {
        if y.abs() > 0.0 {
            run.push((x, y.abs()));
        } else if !run.is_empty() {
            runs.push(std::mem::take(&mut run));
        }
    }
    if !run.is_empty() {
        runs.push(run);
    }
    runs
}

fn extent(values: impl Iterator<Item = f64>) -> (f64, f64) {
    values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)))
}

fn linear_range(low: f64, high: f64) -> Range<f64> {
    let span = high - low;
    if span > 0.0 {
        return (low - MARGIN * span)..(high + MARGIN * span);
    }
    let pad = if low == 0.0 { 1.0 } else { 0.1 * low.abs() };
    (low - pad)..(high + pad)
}

// Whole decades, because plotters draws no tick on a log axis that holds no power of ten.
// The ends are widened by a hair so rounding of the logarithm does not drop the end ticks.
fn decade_range(low: f64, high: f64) -> Range<f64> {
    let bottom = low.log10().floor();
    let mut top = high.log10().ceil();
    if top <= bottom {
        top = bottom + 1.0;
    }
    10f64.powf(bottom) * (1.0 - 1e-9)..10f64.powf(top) * (1.0 + 1e-9)
}

fn unit(x: &Range<f64>, y: &Range<f64>, log_y: bool, (px, py): (f64, f64)) -> (f64, f64) {
    let across = (px - x.start) / (x.end - x.start);
    let up = if log_y {
        (py.log10() - y.start.log10()) / (y.end.log10() - y.start.log10())
    } else {
        (py - y.start) / (y.end - y.start)
    };
    (across, up)
}

// The legend goes to the corner that holds the fewest points.
fn quiet_corner(points: &[(f64, f64)], x: &Range<f64>, y: &Range<f64>, log_y: bool) -> SeriesLabelPosition {
    let corners = [
        (SeriesLabelPosition::UpperLeft, false, true),
        (SeriesLabelPosition::UpperRight, true, true),
        (SeriesLabelPosition::LowerRight, true, false),
        (SeriesLabelPosition::LowerLeft, false, false),
    ];
    let crowd = |right: bool, upper: bool| {
        points
            .iter()
            .map(|&point| unit(x, y, log_y, point))
            .filter(|&(across, up)| {
                let inside_x = if right { across > 0.6 } else { across < 0.4 };
                let inside_y = if upper { up > 0.5 } else { up < 0.5 };
                inside_x && inside_y
            })
            .count()
    };
    corners
        .into_iter()
        .min_by_key(|&(_, right, upper)| crowd(right, upper))
        .map(|(position, _, _)| position)
        .unwrap_or(SeriesLabelPosition::UpperLeft)
}

// DRAWING

fn draw(path: &Path, title: &str, size: (u32, u32), grid: (usize, usize), frames: &[Frame]) -> Result<()> {
    let root = BitMapBackend::new(path, size).into_drawing_area();
    root.fill(&WHITE)?;

    let (band, body) = root.split_vertically(TITLE_HEIGHT);
    let heading = TextStyle::from((FONT_FAMILY, 26).into_font()).pos(Pos::new(HPos::Center, VPos::Center));
    band.draw_text(title, &heading, (size.0 as i32 / 2, TITLE_HEIGHT as i32 / 2))?;

    for (area, frame) in body.split_evenly(grid).iter().zip(frames) {
        let mut builder = ChartBuilder::on(area);
        builder
            .caption(&frame.panel.title, (FONT_FAMILY, 18))
            .margin(12)
            .x_label_area_size(44)
            .y_label_area_size(70);
        if frame.panel.log_y {
            fill(builder.build_cartesian_2d(frame.x.clone(), frame.y.clone().log_scale())?, frame)?;
        } else {
            fill(builder.build_cartesian_2d(frame.x.clone(), frame.y.clone())?, frame)?;
        }
    }

    root.present()?;
    Ok(())
}

fn fill<'a, Y>(mut chart: ChartContext<'a, BitMapBackend<'a>, Cartesian2d<RangedCoordf64, Y>>, frame: &Frame) -> Result<()>
where
    Y: Ranged<ValueType = f64> + ValueFormatter<f64>,
{
    let panel = frame.panel;
    chart
        .configure_mesh()
        .x_desc(panel.x_label.as_str())
        .y_desc(panel.y_label.as_str())
        .x_label_formatter(&tick)
        .y_label_formatter(&tick)
        .label_style((FONT_FAMILY, 13))
        .axis_desc_style((FONT_FAMILY, 15))
        .light_line_style(RGBColor(235, 235, 235))
        .draw()?;

    // Kit and card curves
    for (index, trace) in frame.traces.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let band = colour.mix(KIT_SHADE).stroke_width(KIT_WIDTH);
        let dash = colour.stroke_width(CARD_WIDTH);
        chart
            .draw_series(trace.kit.iter().map(|run| PathElement::new(run.clone(), band)))?
            .label(trace.label)
            .legend(move |(x, y)| Rectangle::new([(x, y - 4), (x + 20, y + 4)], colour.filled()));
        chart.draw_series(trace.card.iter().map(|run| DashedPathElement::new(run.iter().copied(), 7, 5, dash)))?;
    }

    // Style entries
    let band = BLACK.mix(KIT_SHADE).stroke_width(KIT_WIDTH);
    let dash = BLACK.stroke_width(CARD_WIDTH);
    chart
        .draw_series(std::iter::empty::<PathElement<(f64, f64)>>())?
        .label("kit")
        .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], band));
    chart
        .draw_series(std::iter::empty::<PathElement<(f64, f64)>>())?
        .label("card")
        .legend(move |(x, y)| DashedPathElement::new(vec![(x, y), (x + 20, y)], 6, 4, dash));

    // Worst point
    if let (Some(point), Some(worst)) = (frame.worst, &panel.worst) {
        let (across, up) = frame.unit(point);
        let right = across > 0.5;
        let top = up > 0.8;
        let style = TextStyle::from((FONT_FAMILY, 14).into_font()).pos(Pos::new(
            if right { HPos::Right } else { HPos::Left },
            if top { VPos::Top } else { VPos::Bottom },
        ));
        let (width, height) = chart.plotting_area().estimate_text_size(&worst.text, &style)?;
        let (width, height) = (width as i32, height as i32);

        // The text sits on a white box, so curves under it do not garble it
        let anchor = (if right { -14 } else { 14 }, if top { 14 } else { -14 });
        let left = if right { anchor.0 - width } else { anchor.0 };
        let upper = if top { anchor.1 } else { anchor.1 - height };
        let backing = Rectangle::new([(left - 3, upper - 3), (left + width + 3, upper + height + 3)], WHITE.mix(0.85).filled());
        chart.draw_series(std::iter::once(
            EmptyElement::at(point)
                + Circle::new((0, 0), 9, BLACK.stroke_width(2))
                + backing
                + Text::new(worst.text.clone(), anchor, style),
        ))?;
    }

    chart
        .configure_series_labels()
        .position(frame.legend.clone())
        .label_font((FONT_FAMILY, 13))
        .background_style(WHITE.mix(0.85))
        .border_style(RGBColor(160, 160, 160))
        .draw()?;
    Ok(())
}

// Short tick text: plain decimals between 0.01 and 10^4, otherwise a mantissa and an exponent (2.5e-6).
// The minus sign is U+2212, because the hyphen of the font is too short to read at tick size.
fn tick(value: &f64) -> String {
    let value = *value;
    if value == 0.0 {
        return "0".to_string();
    }
    let text = if (1e-2..1e4).contains(&value.abs()) {
        trim(&format!("{value:.3}")).to_string()
    } else {
        let text = format!("{value:.2e}");
        match text.split_once('e') {
            Some((mantissa, exponent)) => format!("{}e{exponent}", trim(mantissa)),
            None => text,
        }
    };
    text.replace('-', "\u{2212}")
}

fn trim(decimal: &str) -> &str {
    if decimal.contains('.') { decimal.trim_end_matches('0').trim_end_matches('.') } else { decimal }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("ifcard-plot-{}-{name}", std::process::id()))
    }

    // Square-law drain current over a subthreshold tail, negative for PMOS
    fn family(sign: f64, gain: f64) -> Vec<Curve> {
        [0.6f64, 1.2, 1.8]
            .iter()
            .map(|&vds| {
                let x: Vec<f64> = (0..=36).map(|step| step as f64 * 0.05).collect();
                let current = |scale: f64| -> Vec<f64> {
                    x.iter()
                        .map(|&vgs| {
                            let over = vgs - 0.45;
                            let strong = if over <= 0.0 {
                                0.0
                            } else if vds < over {
                                2e-4 * (over - 0.5 * vds) * vds
                            } else {
                                1e-4 * over * over
                            };
                            sign * scale * (strong + 1e-12 * (vgs.min(0.5) / 0.045).exp() * (1.0 + vds))
                        })
                        .collect()
                };
                Curve { label: format!("Vds = {vds} V"), kit: current(1.0), card: current(gain), x }
            })
            .collect()
    }

    fn panel(title: &str, log_y: bool, curves: Vec<Curve>) -> Panel {
        Panel {
            title: title.to_string(),
            x_label: "|Vgs| (V)".to_string(),
            y_label: "|Id| (A)".to_string(),
            log_y,
            curves,
            worst: None,
        }
    }

    fn png_size(bytes: &[u8]) -> (u32, u32) {
        assert!(bytes.len() > 24);
        assert_eq!(&bytes[..8], b"\x89PNG\r\n\x1a\n");
        assert_eq!(&bytes[12..16], b"IHDR");
        let word = |at: usize| u32::from_be_bytes(bytes[at..at + 4].try_into().unwrap());
        (word(16), word(20))
    }

    #[test]
    fn two_panels_to_png() {
        let mut pmos = panel("pfet Id-Vgs", true, family(-1.0, 1.08));
        pmos.curves[0].kit[0] = 0.0; // a zero current is left off the log axis
        let corner = *pmos.curves[2].card.last().unwrap();
        pmos.worst = Some(Worst { x: 1.8, y: corner, text: "+8.0 % at Vds = 1.8 V".to_string() });
        let nmos = panel("nfet Id-Vgs", false, family(1.0, 0.95));

        let folder = scratch("pair");
        let path = folder.join("deep").join("pair.png");
        write_png(&path, "sky130 overlay", 2, &[pmos, nmos]).unwrap();
        let bytes = fs::read(&path).unwrap();
        assert_eq!(png_size(&bytes), (2 * PANEL_WIDTH, TITLE_HEIGHT + PANEL_HEIGHT));

        // Three panels in two columns take two rows
        let three: Vec<Panel> = (0..3).map(|index| panel(&format!("p{index}"), index == 1, family(1.0, 1.0))).collect();
        let grid = folder.join("grid.png");
        write_png(&grid, "grid", 2, &three).unwrap();
        assert_eq!(png_size(&fs::read(&grid).unwrap()), (2 * PANEL_WIDTH, TITLE_HEIGHT + 2 * PANEL_HEIGHT));

        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn mismatched_lengths_name_the_curve() {
        let mut curves = family(1.0, 1.0);
        curves[1].card.pop();
        let error = write_png(&scratch("short.png"), "short", 1, &[panel("nfet Id-Vds", false, curves)]).unwrap_err();
        let message = format!("{error:#}");
        assert!(message.contains("Vds = 1.2 V"), "{message}");
        assert!(message.contains("nfet Id-Vds"), "{message}");
    }

    #[test]
    fn empty_plot_fails() {
        assert!(write_png(&scratch("empty.png"), "empty", 1, &[]).is_err());
        let curves = family(1.0, 1.0);
        assert!(write_png(&scratch("columns.png"), "columns", 0, &[panel("p", false, curves)]).is_err());
    }

    #[test]
    fn nan_fails() {
        let mut curves = family(-1.0, 1.0);
        curves[2].kit[5] = f64::NAN;
        let error = write_png(&scratch("nan.png"), "nan", 1, &[panel("pfet", true, curves)]).unwrap_err();
        let message = format!("{error:#}");
        assert!(message.contains("Vds = 1.8 V") && message.contains("NaN"), "{message}");
        assert!(!scratch("nan.png").exists());
    }

    #[test]
    fn tick_text() {
        assert_eq!(tick(&0.0), "0");
        assert_eq!(tick(&0.6000000000000001), "0.6");
        assert_eq!(tick(&-2.5e-6), "\u{2212}2.5e\u{2212}6");
        assert_eq!(tick(&1e-9), "1e\u{2212}9");
        assert_eq!(tick(&2e5), "2e5");
    }
}
