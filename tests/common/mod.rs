// Each test file uses some of these helpers and not others.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use ifcard::cards::kit;
use ifcard::cells::bench::{Bench, Point, PointResult};
use ifcard::cells::characterise::{Job, Reply};
use ifcard::cells::liberty::Table2;
use ifcard::spice::pool::Pool;
use liberty_db::{DefaultCtx, Library};

/// One value of a parameter in the bin of a card that holds a size (um).
pub fn bin_value(card: &str, size: [f64; 2], name: &str) -> f64 {
    for (_, line) in kit::statements(card) {
        if !line.to_ascii_lowercase().starts_with(".model") {
            continue;
        }
        let (_, pairs) = kit::assignments(&line).unwrap();
        let get = |key: &str| pairs.iter().find(|(n, _)| n == key).map(|(_, v)| v.parse::<f64>().unwrap());
        let um = |key: &str| get(key).unwrap() * 1e6;
        let inside = size[0] >= um("wmin") - 1e-9 && size[0] <= um("wmax") + 1e-9 && size[1] >= um("lmin") - 1e-9 && size[1] <= um("lmax") + 1e-9;
        if inside {
            return get(name).unwrap_or_else(|| panic!("no {name} in the bin of {size:?}"));
        }
    }
    panic!("no bin holds {size:?}")
}

/// One table of a written fragment (the library's units), found by pin, related pin, timing type
/// where one is given, and table name.
pub fn written_table(text: &str, cell: &str, pin: &str, related: &str, timing_type: Option<&str>, name: &str) -> Table2 {
    let library = Library::<DefaultCtx>::parse_lib(text, None).unwrap_or_else(|e| panic!("the fragment does not parse: {e}"));
    let found = library.cell.iter().find(|c| c.name.as_str() == cell).unwrap_or_else(|| panic!("the fragment has no cell {cell}"));
    let pin_group = found.pin.iter().find(|p| p.name.to_string() == pin).unwrap_or_else(|| panic!("{cell} has no pin {pin}"));
    let timing = pin_group
        .timing
        .iter()
        .find(|t| t.related_pin.to_string().trim() == related && timing_type.is_none_or(|kind| t.timing_type.map(|k| k.to_string()).as_deref() == Some(kind)))
        .unwrap_or_else(|| panic!("{pin} has no {} timing related to {related}", timing_type.unwrap_or("")));
    let table = match name {
        "cell_rise" => &timing.cell_rise,
        "cell_fall" => &timing.cell_fall,
        "rise_transition" => &timing.rise_transition,
        "fall_transition" => &timing.fall_transition,
        _ => panic!("no table {name} is read here"),
    };
    let table = table.as_ref().unwrap_or_else(|| panic!("the timing of {pin} related to {related} has no {name}"));
    let columns = table.index_2.len();
    assert!(columns > 0 && table.values.len() == table.index_1.len() * columns, "{name} of {pin} does not fill its index");
    let rows = table.values.chunks(columns).map(<[f64]>::to_vec).collect();
    Table2::new(table.index_1.clone(), table.index_2.clone(), rows).unwrap()
}

/// One point of a delay bench, run by a pool of one worker in `runs`.
pub fn one_point(bench: Bench, point: Point, label: &str, runs: &Path) -> PointResult {
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 1, runs.to_path_buf());
    match pool.run(vec![(label.to_string(), Job::Cell { bench: Box::new(bench), points: vec![point] })]).unwrap().pop() {
        Some(Reply::Cell(mut results)) if results.len() == 1 => results.remove(0),
        _ => panic!("the {label} job came back as another kind of reply"),
    }
}
