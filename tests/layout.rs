//! The source tree in three floors: `spice` (the simulation core), `cards` (the card flow) and
//! `cells` (the cell flow), with `config` and `bsim4` beside them. No file imports a floor above
//! its own, `config` and `bsim4` import no floor, and no two files import each other, directly or
//! round a circle. The references are read from the source text (`crate::floor::module`).

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// The floor of a module path, lowest first; `config` and `bsim4` stand beside at floor 0.
fn floor(module: &str) -> Option<usize> {
    match module.split("::").next()? {
        "config" | "bsim4" => Some(0),
        "spice" => Some(1),
        "cards" => Some(2),
        "cells" => Some(3),
        _ => None,
    }
}

/// Every `crate::...` module that a text names, as `floor::module` or `config`/`bsim4`.
fn references(text: &str) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    for (at, _) in text.match_indices("crate::") {
        let rest = &text[at + "crate::".len()..];
        let path: String = rest.chars().take_while(|c| c.is_alphanumeric() || *c == '_' || *c == ':').collect();
        let parts: Vec<&str> = path.split("::").filter(|p| !p.is_empty()).collect();
        match parts.as_slice() {
            [top, ..] if *top == "config" || *top == "bsim4" => {
                found.insert(top.to_string());
            }
            [top, module, ..] if matches!(*top, "spice" | "cards" | "cells") => {
                found.insert(format!("{top}::{module}"));
            }
            // a `use crate::cards::{...}` group names its modules inside the braces
            [top] if matches!(*top, "spice" | "cards" | "cells") => {
                let after = &rest[top.len()..];
                if let Some(group) = after.strip_prefix("::{") {
                    // the items at the top level of the braces, each up to its first ::
                    let (mut depth, mut item, mut items) = (0usize, String::new(), Vec::new());
                    for c in group.chars() {
                        match c {
                            '{' => depth += 1,
                            '}' if depth == 0 => break,
                            '}' => depth -= 1,
                            ',' if depth == 0 => items.push(std::mem::take(&mut item)),
                            _ if depth == 0 => item.push(c),
                            _ => {}
                        }
                    }
                    items.push(item);
                    for item in items {
                        let module = item.trim().split("::").next().unwrap_or("").trim().to_string();
                        if !module.is_empty() && module != "self" {
                            found.insert(format!("{top}::{module}"));
                        }
                    }
                }
            }
            _ => {}
        }
    }
    found
}

/// The modules of the tree and what each names, the tests of each file left in (they may only
/// reach down as well).
fn tree(root: &Path) -> BTreeMap<String, BTreeSet<String>> {
    let mut modules = BTreeMap::new();
    for (name, path) in [("config", "config.rs"), ("bsim4", "bsim4.rs")] {
        modules.insert(name.to_string(), references(&std::fs::read_to_string(root.join(path)).unwrap()));
    }
    for folder in ["spice", "cards", "cells"] {
        for entry in std::fs::read_dir(root.join(folder)).unwrap() {
            let path = entry.unwrap().path();
            let stem = path.file_stem().unwrap().to_str().unwrap().to_string();
            if path.extension().is_some_and(|e| e == "rs") && stem != "mod" {
                modules.insert(format!("{folder}::{stem}"), references(&std::fs::read_to_string(&path).unwrap()));
            }
        }
    }
    modules
}

/// Every reference that points up a floor, or from beside into a floor.
fn upward(modules: &BTreeMap<String, BTreeSet<String>>) -> Vec<String> {
    let mut found = Vec::new();
    for (module, names) in modules {
        let own = floor(module).unwrap();
        for name in names {
            let other = floor(name).unwrap();
            if (own == 0 && other > 0) || other > own {
                found.push(format!("{module} names {name}"));
            }
        }
    }
    found
}

/// A circle of references between modules, if there is one.
fn circle(modules: &BTreeMap<String, BTreeSet<String>>) -> Option<Vec<String>> {
    fn visit(at: &str, modules: &BTreeMap<String, BTreeSet<String>>, path: &mut Vec<String>, done: &mut BTreeSet<String>) -> Option<Vec<String>> {
        if let Some(start) = path.iter().position(|p| p == at) {
            let mut found = path[start..].to_vec();
            found.push(at.to_string());
            return Some(found);
        }
        if done.contains(at) {
            return None;
        }
        path.push(at.to_string());
        for next in modules.get(at).into_iter().flatten().filter(|n| *n != at) {
            if let Some(found) = visit(next, modules, path, done) {
                return Some(found);
            }
        }
        path.pop();
        done.insert(at.to_string());
        None
    }
    let mut done = BTreeSet::new();
    modules.keys().find_map(|start| visit(start, modules, &mut Vec::new(), &mut done))
}

#[test]
fn nothing_imports_upward_and_there_is_no_circle() {
    let modules = tree(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"));
    for expected in ["spice::ngspice", "spice::pool", "cards::fit", "cards::flow", "cells::characterise", "cells::compare", "config", "bsim4"] {
        assert!(modules.contains_key(expected), "{expected} is not in the tree");
    }
    for (module, names) in &modules {
        for name in names {
            assert!(modules.contains_key(name), "{module} names {name}, which is not a module of the tree");
        }
    }
    assert_eq!(upward(&modules), Vec::<String>::new());
    assert_eq!(circle(&modules), None);
}

/// The checks themselves on small trees: a reference up a floor, one from the configuration into
/// a floor, and a circle of three, each in both orders of the names.
#[test]
fn an_upward_reference_and_a_circle_are_found() {
    let tree = |edges: &[(&str, &str)]| {
        let mut modules: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
        for (from, to) in edges {
            modules.entry(from.to_string()).or_default().insert(to.to_string());
            modules.entry(to.to_string()).or_default();
        }
        modules
    };
    assert!(upward(&tree(&[("cells::compare", "cards::fit"), ("cards::fit", "spice::ngspice"), ("cards::fit", "config")])).is_empty());
    assert_eq!(upward(&tree(&[("spice::pool", "cells::bench")])), ["spice::pool names cells::bench"]);
    assert_eq!(upward(&tree(&[("cards::fit", "cells::bench")])), ["cards::fit names cells::bench"]);
    assert_eq!(upward(&tree(&[("config", "cards::fit")])), ["config names cards::fit"]);
    assert_eq!(upward(&tree(&[("bsim4", "spice::ngspice")])), ["bsim4 names spice::ngspice"]);
    assert!(circle(&tree(&[("cards::a", "cards::b"), ("cards::b", "cards::c")])).is_none());
    for edges in [[("cards::a", "cards::b"), ("cards::b", "cards::c"), ("cards::c", "cards::a")], [("cards::c", "cards::a"), ("cards::b", "cards::c"), ("cards::a", "cards::b")]] {
        let found = circle(&tree(&edges)).unwrap();
        assert_eq!(found.len(), 4, "{found:?}");
        assert_eq!(found.first(), found.last());
    }
    assert_eq!(references("use crate::cards::{card::Card, fit::{self, Geometry}, kit};\nuse crate::bsim4::is_positive;"), BTreeSet::from(["bsim4".to_string(), "cards::card".to_string(), "cards::fit".to_string(), "cards::kit".to_string()]));
}
