use ifcard::cards::kit;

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
