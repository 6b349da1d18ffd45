//! thimble libcheck bites: damaged copies of lib/thm_sc__*.lib, made here at
//! test time, must each raise a finding of the rule that owns the damage on the
//! damaged cell, one the clean set does not have; bad input is one line, exit 2.
mod util;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use thimble::libcheck::{self, Finding, Opts};

const CORNERS: [&str; 3] = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"];

fn lib_text(c: &str) -> String { std::fs::read_to_string(util::root().join(format!("lib/thm_sc__{c}.lib"))).unwrap() }

/// Byte range of the group starting at the first `header` inside `cell`'s group.
fn group(text: &str, cell: &str, header: &str) -> (usize, usize) {
    let c = text.find(&format!("cell ({cell})")).unwrap_or_else(|| panic!("no cell {cell}"));
    let s = c + text[c..].find(header).unwrap_or_else(|| panic!("no {header} in {cell}"));
    let mut depth = 0;
    for (i, ch) in text[s..].char_indices() {
        match ch { '{' => depth += 1, '}' => { depth -= 1; if depth == 0 { return (s, s + i + 1); } } _ => {} }
    }
    panic!("unterminated {header}");
}

/// Apply `f` to every number of the first `values (...)` of a group.
fn scale_values(text: &str, cell: &str, header: &str, f: impl Fn(usize, f64) -> f64) -> String {
    let (s, e) = group(text, cell, header);
    let g = &text[s..e];
    let v = g.find("values").unwrap();
    let end = v + g[v..].find(");").unwrap();
    let mut k = 0;
    let body: String = g[v..end].split('"').enumerate().map(|(i, part)| {
        if i % 2 == 0 { return part.to_string(); }
        part.split(',').map(|x| { let y = f(k, x.trim().parse::<f64>().unwrap()); k += 1; format!("{y}") }).collect::<Vec<_>>().join(", ")
    }).collect::<Vec<_>>().join("\"");
    format!("{}{}{}{}", &text[..s], &g[..v], body, &text[s + end..])
}

fn write_set(dir: &Path, edit: impl Fn(&str, String) -> String) -> Vec<PathBuf> {
    CORNERS.iter().map(|c| {
        let p = dir.join(format!("thm_sc__{c}.lib"));
        std::fs::write(&p, edit(c, lib_text(c))).unwrap();
        p
    }).collect()
}

fn run(libs: Vec<PathBuf>, dir: &Path) -> Result<Vec<Finding>, String> {
    libcheck::check(&Opts { libs, build: dir.join("build"), corners: util::root().join("lib/corners.toml"), md: None, title: None, no_order: false })
        .map(|r| r.findings)
}

fn key(f: &Finding) -> (String, String, String) { (f.rule.to_string(), f.lib.clone(), f.at.clone()) }

/// The damaged set must have a finding of `rule` on `cell` that the clean set lacks.
fn caught(name: &str, rule: &str, cell: &str, edit: impl Fn(&str, String) -> String) {
    // The clean set's findings, computed once for every test of this file.
    static CLEAN: std::sync::OnceLock<BTreeSet<(String, String, String)>> = std::sync::OnceLock::new();
    let clean = CLEAN.get_or_init(|| {
        let d = tempfile::tempdir().unwrap();
        run(write_set(d.path(), |_, t| t), d.path()).unwrap().iter().map(key).collect()
    });
    let dir = util::case_dir(name);
    let got = run(write_set(&dir, edit), &dir).unwrap();
    let new: Vec<&Finding> = got.iter().filter(|f| !clean.contains(&key(f))).collect();
    assert!(new.iter().any(|f| f.rule == rule && f.at.starts_with(cell)),
        "{name}: no new {rule} finding on {cell}; new findings: {:?}", new.iter().map(|f| f.to_string()).collect::<Vec<_>>());
}

#[test]
fn corner_missing_a_pin() {
    caught("libcheck-pin", "structure", "thm_sc__nand2_1/B", |c, t| {
        if c != "ss_100C_1v60" { return t; }
        let (s, e) = group(&t, "thm_sc__nand2_1", "pin (B)");
        format!("{}{}", &t[..s], &t[e..])
    });
}

#[test]
fn ss_faster_than_tt() {
    caught("libcheck-order", "order", "thm_sc__inv_1/Y", |c, t| {
        if c != "ss_100C_1v60" { return t; }
        scale_values(&t, "thm_sc__inv_1", "cell_rise", |_, x| x * 0.5)
    });
}

#[test]
fn non_monotonic_table() {
    // tt inv_1 cell_rise, row 3: the 5th load's delay below the 4th's.
    caught("libcheck-mono", "monotonic", "thm_sc__inv_1/Y", |c, t| {
        if c != "tt_025C_1v80" { return t; }
        scale_values(&t, "thm_sc__inv_1", "cell_rise", |k, x| if k == 2 * 7 + 4 { x * 0.5 } else { x })
    });
}

#[test]
fn negative_delay() {
    // At 10 ps input slew a delay may be at most 0.5 * 10/0.6 ps early.
    caught("libcheck-neg", "negative", "thm_sc__inv_1/Y", |c, t| {
        if c != "tt_025C_1v80" { return t; }
        scale_values(&t, "thm_sc__inv_1", "cell_fall", |k, x| if k == 0 { -0.02 } else { x })
    });
}

#[test]
fn missing_units() {
    caught("libcheck-units", "units", "", |c, t| {
        if c != "tt_025C_1v80" { return t; }
        t.replacen("  time_unit : \"1ns\";\n", "", 1)
    });
}

/// tt at 100 C beside tt at 25 C: leakage scaled by `k` at the hot corner.
fn hot_copy(dir: &Path, k: f64) -> Vec<PathBuf> {
    let tt = lib_text("tt_025C_1v80");
    let hot = tt.replace("thm_sc__tt_025C_1v80", "thm_sc__tt_100C_1v80").replace("tt_025C_1v80", "tt_100C_1v80")
        .replace("nom_temperature : 25;", "nom_temperature : 100;").replace("    temperature : 25;", "    temperature : 100;");
    let hot = scale_values_attr(&hot, "thm_sc__inv_1", k);
    let (a, b) = (dir.join("thm_sc__tt_025C_1v80.lib"), dir.join("thm_sc__tt_100C_1v80.lib"));
    std::fs::write(&a, tt).unwrap();
    std::fs::write(&b, hot).unwrap();
    vec![a, b]
}

/// Scale inv_1's cell_leakage_power and every leakage_power value by k.
fn scale_values_attr(t: &str, cell: &str, k: f64) -> String {
    let (s, e) = group(t, cell, &format!("cell ({cell})"));
    let body: String = t[s..e].lines().map(|l| {
        let tl = l.trim_start();
        if tl.starts_with("cell_leakage_power :") || tl.starts_with("value :") {
            let (h, v) = l.split_once(':').unwrap();
            let x: f64 = v.trim().trim_end_matches(';').parse().unwrap();
            format!("{h}: {};\n", x * k)
        } else { format!("{l}\n") }
    }).collect();
    format!("{}{}{}", &t[..s], body.trim_end_matches('\n'), &t[e..])
}

#[test]
fn leakage_falling_with_temperature() {
    let ok_dir = util::case_dir("libcheck-leak-ok");
    let ok = run(hot_copy(&ok_dir, 2.0), &ok_dir).unwrap();
    assert!(!ok.iter().any(|f| f.rule == "leakage-temperature"), "control: {:?}", ok.iter().map(|f| f.to_string()).collect::<Vec<_>>());
    let dir = util::case_dir("libcheck-leak");
    let bad = run(hot_copy(&dir, 0.5), &dir).unwrap();
    assert!(bad.iter().any(|f| f.rule == "leakage-temperature" && f.at == "thm_sc__inv_1"), "{:?}", bad.iter().map(|f| f.to_string()).collect::<Vec<_>>());
}

#[test]
fn bad_input_is_one_line_exit_2() {
    let dir = util::case_dir("libcheck-bad");
    let libs = write_set(&dir, |c, t| if c == "ss_100C_1v60" { t[..t.len() / 2].to_string() } else { t });
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_thimble")).arg("libcheck").args(&libs)
        .arg("--build").arg(dir.join("build")).current_dir(util::root()).output().unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "{err}");
    assert_eq!(err.trim_end().lines().count(), 1, "{err}");
    assert!(err.contains("thm_sc__ss_100C_1v60.lib"), "{err}");
    // not a Liberty file at all, and a file that does not exist
    let junk = dir.join("junk.lib");
    std::fs::write(&junk, "hello").unwrap();
    for p in [junk, dir.join("none.lib")] {
        let out = std::process::Command::new(env!("CARGO_BIN_EXE_thimble")).arg("libcheck").arg(&p).current_dir(util::root()).output().unwrap();
        let err = String::from_utf8_lossy(&out.stderr);
        assert_eq!(out.status.code(), Some(2), "{err}");
        assert_eq!(err.trim_end().lines().count(), 1, "{err}");
        assert!(err.contains(p.file_name().unwrap().to_str().unwrap()), "{err}");
    }
}

/// drive_ohm orders a family of drives by the tables, not the names: the
/// committed clock buffers fall strictly from clkbuf_1 to clkbuf_16; doubling
/// clkbuf_16's delays (rise and fall) doubles its figure; a cell with no output has none.
#[test]
fn drive_orders_a_family() {
    let d = tempfile::tempdir().unwrap();
    let read = |t: String| { let p = d.path().join("x.lib"); std::fs::write(&p, t).unwrap(); libcheck::read(&p, &mut Vec::new()).unwrap() };
    let lib = read(lib_text("tt_025C_1v80"));
    let r: Vec<f64> = [1, 2, 4, 8, 16].iter().map(|n| libcheck::drive_ohm(&lib.cells[&format!("thm_sc__clkbuf_{n}")]).unwrap()).collect();
    assert!(r.windows(2).all(|w| w[1] < w[0]), "{r:?}");
    assert!(r[0] > 1000.0 && r[0] < 20000.0 && r[4] > 100.0, "{r:?} ohm");
    assert!(libcheck::drive_ohm(&lib.cells["thm_sc__tap_1"]).is_none());
    let t = scale_values(&lib_text("tt_025C_1v80"), "thm_sc__clkbuf_16", "cell_rise", |_, x| 2.0 * x);
    let t = scale_values(&t, "thm_sc__clkbuf_16", "cell_fall", |_, x| 2.0 * x);
    let r2 = libcheck::drive_ohm(&read(t).cells["thm_sc__clkbuf_16"]).unwrap();
    assert!((r2 / r[4] - 2.0).abs() < 1e-9, "{r2} vs {}", r[4]);
}
