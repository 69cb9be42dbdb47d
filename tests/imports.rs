use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Modules of the flow that makes a library, which may not reach a judging one.
const FLOW: [&str; 17] = [
    "kit", "cell", "corner", "deck", "run", "measure", "search", "montecarlo", "stats", "liberty::read", "liberty::write", "characterise", "constraint", "constraint_sigma", "window", "error", "liberty",
];

type Graph = BTreeMap<String, BTreeSet<String>>;

/// The module a source file holds, by its path under `src`.
fn module_name(relative: &Path) -> String {
    let text = relative.with_extension("").to_string_lossy().replace('/', "::");
    text.strip_suffix("::mod").map(str::to_string).unwrap_or(text)
}

/// Modules that a file's code outside its tests names through `crate::`,
/// each as deep as a module of `known` goes. A grouped `crate::{...}` path
/// or a `super::` path other than a test's glob is not read, so it fails.
fn imports(text: &str, known: &BTreeSet<String>) -> Result<BTreeSet<String>, String> {
    let code = match text.find("#[cfg(test)]\nmod tests") {
        Some(at) => &text[..at],
        None => text,
    };
    if code.lines().any(|line| line.contains("super::") && line.trim() != "use super::*;") {
        return Err("a super:: path is not read".into());
    }
    let mut found = BTreeSet::new();
    for (at, _) in code.match_indices("crate::") {
        let rest = &code[at + "crate::".len()..];
        if rest.starts_with('{') {
            return Err(format!("a grouped path is not read: {}", rest.lines().next().unwrap_or("")));
        }
        let words: Vec<&str> = rest.split("::").map(|word| word.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).next().unwrap_or("")).collect();
        if words.first().is_none_or(|word| word.is_empty()) {
            return Err(format!("an unreadable path: crate::{}", rest.lines().next().unwrap_or("")));
        }
        let mut module = words[0].to_string();
        for word in &words[1..] {
            let deeper = format!("{}::{}", module, word);
            if !known.contains(&deeper) {
                break;
            }
            module = deeper;
        }
        if !known.contains(&module) {
            return Err(format!("crate::{} names no module of the crate", module));
        }
        found.insert(module);
    }
    Ok(found)
}

fn graph(files: &[(String, String)]) -> Result<Graph, String> {
    let known: BTreeSet<String> = files.iter().map(|(name, _)| name.clone()).collect();
    let mut graph = Graph::new();
    for (name, text) in files {
        let mut found = imports(text, &known).map_err(|message| format!("{}: {}", name, message))?;
        found.remove(name);
        graph.insert(name.clone(), found);
    }
    Ok(graph)
}

fn reach(graph: &Graph, from: &str) -> BTreeSet<String> {
    let mut seen = BTreeSet::new();
    let mut stack = vec![from.to_string()];
    while let Some(module) = stack.pop() {
        for next in graph.get(&module).into_iter().flatten() {
            if seen.insert(next.clone()) {
                stack.push(next.clone());
            }
        }
    }
    seen
}

/// Every module that imports another which imports it back, directly or
/// through others.
fn circles(graph: &Graph) -> Vec<String> {
    graph.keys().filter(|module| reach(graph, module).contains(*module)).cloned().collect()
}

fn read_crate(src: &Path) -> Result<Vec<(String, String)>, String> {
    let mut files = Vec::new();
    let mut folders = vec![src.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in std::fs::read_dir(&folder).map_err(|e| format!("{}: {}", folder.display(), e))? {
            let path = entry.map_err(|e| e.to_string())?.path();
            if path.is_dir() {
                folders.push(path);
            } else if path.extension().is_some_and(|extension| extension == "rs") {
                let name = module_name(path.strip_prefix(src).unwrap());
                if name == "lib" || name == "main" {
                    continue;
                }
                let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path.display(), e))?;
                files.push((name, text));
            }
        }
    }
    if files.is_empty() {
        return Err(format!("{} holds no module", src.display()));
    }
    Ok(files)
}

#[test]
fn no_module_imports_one_that_imports_it_back() {
    let graph = graph(&read_crate(Path::new("src")).unwrap()).unwrap();
    assert!(graph.contains_key("judge::off_grid") && graph.contains_key("deck"), "{:?}", graph.keys());
    assert_eq!(circles(&graph), Vec::<String>::new());
}

#[test]
fn the_flow_reaches_no_judging_module() {
    let graph = graph(&read_crate(Path::new("src")).unwrap()).unwrap();
    for module in FLOW {
        assert!(graph.contains_key(module), "no module {}", module);
        let judging: Vec<String> = reach(&graph, module).into_iter().filter(|other| other.starts_with("judge")).collect();
        assert!(judging.is_empty(), "{} reaches {:?}", module, judging);
    }
}

fn files(list: &[(&str, &str)]) -> Vec<(String, String)> {
    list.iter().map(|(name, text)| (name.to_string(), text.to_string())).collect()
}

#[test]
fn circles_of_two_and_three_are_found_in_either_order() {
    let two = files(&[("deck", "use crate::run::MIN;\n"), ("run", "use crate::deck::Deck;\n")]);
    assert_eq!(circles(&graph(&two).unwrap()), ["deck", "run"]);
    let reversed: Vec<(String, String)> = two.iter().rev().cloned().collect();
    assert_eq!(circles(&graph(&reversed).unwrap()), ["deck", "run"]);
    let three = files(&[("a", "use crate::b::X;\n"), ("b", "fn f() { crate::judge::c::g() }\n"), ("judge", ""), ("judge::c", "use crate::a;\n")]);
    assert_eq!(circles(&graph(&three).unwrap()), ["a", "b", "judge::c"]);
    // one way only, and a test module's imports do not count
    let one_way = files(&[("deck", "use crate::window::W;\n"), ("window", "#[cfg(test)]\nmod tests {\n    use crate::deck::Deck;\n}\n")]);
    assert!(circles(&graph(&one_way).unwrap()).is_empty());
}

#[test]
fn a_path_that_is_not_read_fails() {
    for text in ["use crate::{deck, run};\n", "use super::deck;\n", "use crate::nokit::Thing;\n", "let x = crate::;\n"] {
        assert!(graph(&files(&[("deck", text), ("run", "")])).is_err(), "{:?}", text);
    }
    assert!(read_crate(Path::new("tests/cases/no-such-folder")).is_err());
}
