//! Corners and extraction settings (lib/corners.toml), model path and device names.
use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
pub struct Corner { pub name: String, pub lib: String, pub temp: f64, pub vdd: f64 }

impl Corner {
    /// The kit's corner names say the process, temperature and supply
    /// (`ss_n40C_1v28`: ss, -40 C, 1.28 V); a corner must say the same.
    pub fn from_name(name: &str) -> Option<(String, f64, f64)> {
        let mut it = name.split('_');
        let (p, t, v) = (it.next()?, it.next()?, it.next()?);
        if it.next().is_some() || !["tt", "ss", "ff", "sf", "fs"].contains(&p) { return None; }
        let t = t.strip_suffix('C')?;
        let temp: f64 = match t.strip_prefix('n') { Some(x) => -x.parse::<f64>().ok()?, None => t.parse().ok()? };
        let vdd: f64 = v.replacen('v', ".", 1).parse().ok()?;
        Some((p.to_string(), temp, vdd))
    }
    fn check_name(&self) -> Result<(), String> {
        let (p, t, v) = Corner::from_name(&self.name).ok_or(format!("corner {}: name is not <process>_<temp>C_<vdd> (e.g. ss_n40C_1v28)", self.name))?;
        if p != self.lib || (t - self.temp).abs() > 1e-9 || (v - self.vdd).abs() > 1e-9 {
            return Err(format!("corner {}: lib {}, temp {}, vdd {} disagree with the name ({p}, {t}, {v})", self.name, self.lib, self.temp, self.vdd));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Extract { pub w: f64, pub l: f64, pub vds_lin: f64, pub vstep: f64 }

#[derive(Debug, Clone, Deserialize)]
pub struct Grid {
    /// Scale of the sequential cells' search ranges at slow corners (set by char, 1 in the file).
    #[serde(default = "one")]
    pub time_scale: f64,
    pub slews_ns: Vec<f64>, pub loads_pf: Vec<f64>, pub slew_lo: f64, pub slew_hi: f64, pub delay_at: f64, pub settle_ns: f64, pub settle_ns_per_pf: f64, pub max_step_ps: f64,
    /// Characterisation transients: step ceiling (ps) and ngspice's truncation-error tolerances.
    pub char_max_step_ps: f64, pub chgtol: f64, pub trtol: f64,
    /// Parasitic resistors below this (ohm) are shorted in the netlists the
    /// timing decks simulate (extract::merge_small_r); 0 keeps them all.
    #[serde(default)]
    pub merge_r_ohm: f64,
    /// Axes of setup/hold/recovery/removal tables (related and constrained pin), ns.
    #[serde(default)]
    pub constraint_slews_ns: Vec<f64> }

fn one() -> f64 { 1.0 }

impl Grid {
    /// Time allowed for an output to settle after an edge, ns, at load `l` pF.
    pub fn settle(&self, l: f64) -> f64 { self.settle_ns + self.settle_ns_per_pf * l }
    /// The `.options` line of a characterisation deck.
    /// KLU: the sparse solver ngspice ships for circuit matrices; on the
    /// extracted cells it factors ~2x faster than the default Sparse 1.3,
    /// with the same results to ~0.3 % (fa_1, 49 points).
    pub fn char_options(&self) -> String { format!(".options chgtol={:e} trtol={} klu", self.chgtol, self.trtol) }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Tests {
    pub logic_hold_ns: f64, pub logic_load_pf: f64, pub logic_hi: f64, pub logic_lo: f64,
    pub tap_fill_max_leak_a: f64, pub tie_load_a: f64, pub tie_level: f64,
    pub header_min_swing: f64, pub header_load_a_per_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Corners {
    pub corner: Vec<Corner>,
    pub extract: Extract,
    pub grid: Grid,
    pub tests: Tests,
    pub readme: Readme,
    pub liberty: LibertyCfg,
}

#[derive(Debug, Clone, Deserialize)]
pub struct LibertyCfg { pub revision: String, pub bus_naming_style: String, pub wire_load: String, pub max_output_slew_ns: f64 }

#[derive(Debug, Clone, Deserialize)]
pub struct Readme { pub slew_ns: f64, pub load_pf: f64 }

impl Corners {
    pub fn load(path: &Path) -> Result<Corners, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        let c: Corners = toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e.to_string().lines().last().unwrap_or("")))?;
        for x in &c.corner {
            x.check_name().map_err(|e| format!("{}: {e}", path.display()))?;
        }
        if !c.corner.iter().any(|x| x.lib == "tt") {
            return Err(format!("{}: no tt corner (the rise/fall drift is measured against tt)", path.display()));
        }
        Ok(c)
    }
    pub fn get(&self, name: &str) -> Result<&Corner, String> {
        self.corner.iter().find(|c| c.name == name || c.lib == name).ok_or(format!("no corner {name}"))
    }
    pub fn tt(&self) -> &Corner {
        self.corner.iter().find(|x| x.lib == "tt").unwrap()
    }
}

/// The kit's combined model library (loads several times faster than libs.tech/ngspice's).
pub fn model_lib() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").unwrap_or("/opt/pdk".into());
    let pdk = std::env::var("PDK").unwrap_or("sky130A".into());
    let p = Path::new(&root).join(&pdk).join("libs.tech/combined/sky130.lib.spice");
    if p.exists() { Ok(p) } else { Err(format!("{}: model library not found (set PDK_ROOT)", p.display())) }
}

/// Model statements for a deck that simulates `netlists` at process `section`.
///
/// Loading a whole section of sky130.lib.spice costs ~4.5 s per ngspice run,
/// almost all of it in models nobody here uses (the legacy RF/SONOS/vpp
/// decks under corners/ and 2 MB of binned fets for 22 devices). A cell uses a
/// handful of devices, so we write (under `dir`, at run time; nothing of the
/// kit is committed) the section's own parameter files and models_global
/// unchanged, the `.subckt` of each device the netlists name from
/// models_fet.spice, and each other continuous model file only when a name it
/// defines is used. Loading then takes ~0.1 s and the results are the same
/// to the last printed digit (tests: `subset_equals_full_lib`). A device that
/// only the legacy files define gets the full `.lib` line instead.
pub fn model_statements(section: &str, netlists: &[&Path], dir: &Path) -> Result<String, String> {
    let mut used = std::collections::BTreeSet::new();
    for n in netlists {
        let t = std::fs::read_to_string(n).map_err(|e| format!("{}: {e}", n.display()))?;
        for w in t.split(|c: char| c.is_whitespace() || c == '=' || c == '(' || c == ')') {
            let w = w.to_lowercase();
            if w.starts_with("sky130_fd_pr__") { used.insert(w); }
        }
    }
    model_statements_for(section, &used, dir)
}

/// As `model_statements`, for the named devices (lower case).
pub fn model_statements_for(section: &str, used: &std::collections::BTreeSet<String>, dir: &Path) -> Result<String, String> {
    let lib = model_lib()?;
    let full = format!(".lib {} {section}", lib.display());
    let base = lib.parent().unwrap();
    let text = std::fs::read_to_string(&lib).map_err(|e| format!("{}: {e}", lib.display()))?;
    let mut body = Vec::new();
    let mut inside = false;
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.first().map(|x| x.to_lowercase()) {
            Some(k) if k == ".lib" && t.get(1) == Some(&section) => inside = true,
            Some(k) if k == ".endl" && inside => break,
            _ if inside => body.push(l.to_string()),
            _ => {}
        }
    }
    if body.is_empty() {
        return Err(format!("{}: no .lib {section}", lib.display()));
    }
    let mut out = format!("* {section} subset of {} for {}\n", lib.display(), used.iter().cloned().collect::<Vec<_>>().join(" "));
    let mut defined = std::collections::BTreeSet::new();
    for l in &body {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.first().map(|x| x.to_lowercase()) != Some(".include".into()) {
            out.push_str(l);
            out.push('\n');
            continue;
        }
        let rel = t.get(1).map(|s| s.trim_matches('"')).unwrap_or("");
        let path = base.join(rel);
        let file = rel.rsplit('/').next().unwrap_or("");
        if !rel.starts_with("continuous/") {
            continue; // legacy decks: only if a used device is not in the continuous ones (below)
        }
        if file.starts_with("parameters_") || file == "models_global.spice" {
            let _ = writeln!(out, ".include {}", path.display());
            continue;
        }
        let src = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let names: Vec<String> = src.lines().filter_map(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            match t.first().map(|x| x.to_lowercase()) {
                Some(k) if (k == ".subckt" || k == ".model") && t.len() > 1 => Some(t[1].to_lowercase()),
                _ => None,
            }
        }).collect();
        if file == "models_fet.spice" {
            // keep the used .subckt blocks; this file has nothing outside them
            let mut keep = false;
            let mut kept = String::new();
            for l in src.lines() {
                let t: Vec<&str> = l.split_whitespace().collect();
                let k = t.first().map(|x| x.to_lowercase()).unwrap_or_default();
                if k == ".subckt" {
                    let n = t.get(1).map(|x| x.to_lowercase()).unwrap_or_default();
                    keep = used.contains(&n);
                    if keep { defined.insert(n); }
                }
                if keep { kept.push_str(l); kept.push('\n'); }
                if k == ".ends" { keep = false; }
            }
            let f = dir.join(format!("models_fet_{}.spice", used.iter().map(|d| d.trim_start_matches("sky130_fd_pr__")).collect::<Vec<_>>().join("+")));
            crate::views::write_if_changed(&f, &kept)?;
            let _ = writeln!(out, ".include {}", std::fs::canonicalize(&f).map_err(|e| format!("{}: {e}", f.display()))?.display());
        } else if names.iter().any(|n| used.contains(n)) {
            defined.extend(names.into_iter());
            let _ = writeln!(out, ".include {}", path.display());
        }
    }
    if used.iter().any(|d| !defined.contains(d)) {
        return Ok(full);
    }
    let f = dir.join(format!("{section}_{}.spice", used.iter().map(|d| d.trim_start_matches("sky130_fd_pr__")).collect::<Vec<_>>().join("+")));
    crate::views::write_if_changed(&f, &out)?;
    Ok(format!(".include {}", std::fs::canonicalize(&f).map_err(|e| format!("{}: {e}", f.display()))?.display()))
}

#[cfg(test)]
mod tests {
    use super::Corner;
    #[test]
    fn names_state_the_corner() {
        assert_eq!(Corner::from_name("ss_n40C_1v28"), Some(("ss".into(), -40.0, 1.28)));
        assert_eq!(Corner::from_name("tt_025C_1v80"), Some(("tt".into(), 25.0, 1.8)));
        assert_eq!(Corner::from_name("ff_n40C_1v95_ccsnoise"), None);
        let c = Corner { name: "ss_100C_1v60".into(), lib: "ff".into(), temp: 100.0, vdd: 1.6 };
        assert!(c.check_name().unwrap_err().contains("disagree"));
        let c = Corner { name: "ss_100C_1v60".into(), lib: "ss".into(), temp: 100.0, vdd: 1.6 };
        assert!(c.check_name().is_ok());
    }

    /// The ngspice deck with the model subset gives the same numbers, to the
    /// last printed digit, as the full `.lib` section.
    #[test]
    fn subset_equals_full_lib() {
        if std::process::Command::new("ngspice").arg("--version").output().is_err() || super::model_lib().is_err() {
            eprintln!("ngspice or the kit not installed: skipped");
            return;
        }
        let dir = std::env::temp_dir().join(format!("thimble_subset_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let net = dir.join("inv.spice");
        std::fs::write(&net, ".subckt inv A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n").unwrap();
        let body = format!(".include {}\nV1 vdd 0 1.8\nVa a 0 pwl(0 0 0.1n 0 0.2n 1.8)\nX1 a y vdd 0 inv\nC1 y 0 5f\n.control\ntran 1p 1n\nmeas tran d TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1\necho THM d $&d\nop\nlet i = i(V1)\necho THM i $&i\nquit\n.endc\n.end\n", net.display());
        let sub = super::model_statements("tt", &[net.as_path()], &dir).unwrap();
        assert!(sub.starts_with(".include"), "{sub}");
        let full = format!(".lib {} tt", super::model_lib().unwrap().display());
        let a = crate::sim::ngspice::run(&dir, "sub", &format!("* s\n{sub}\n{body}")).unwrap();
        let b = crate::sim::ngspice::run(&dir, "full", &format!("* f\n{full}\n{body}")).unwrap();
        assert_eq!(a, b);
        // a device only the legacy decks define: the full section
        std::fs::write(&net, ".subckt inv A Y\nX0 Y A sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield\n.ends\n").unwrap();
        assert_eq!(super::model_statements("tt", &[net.as_path()], &dir).unwrap(), full);
        let _ = std::fs::remove_dir_all(&dir);
    }
}
