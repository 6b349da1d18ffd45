//! Running ngspice in batch mode. Each deck loads the models once (about 4 s)
//! and does many analyses in one `.control` block, so callers batch points.
//! Results come back as lines `THM <key> <value>` printed by `echo`.
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// Wall-time limit of one ngspice run, s: the longest deck (fa_1's arcs on a
/// loaded 2-core machine) takes a few minutes.
const TIMEOUT_S: u64 = 1800;

/// Run `deck` in `dir` (written as `name`.sp); return stdout's THM values in order.
pub fn run(dir: &Path, name: &str, deck: &str) -> Result<Vec<(String, f64)>, String> {
    run_within(dir, name, deck, TIMEOUT_S)
}

/// `run`, killed after `limit_s` seconds.
pub fn run_within(dir: &Path, name: &str, deck: &str, limit_s: u64) -> Result<Vec<(String, f64)>, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    // ngspice built with OpenMP evaluates devices on 2 threads by default and
    // sums in varying order; one thread makes results repeat to the last digit
    // (we run many ngspice processes in parallel instead).
    std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n").map_err(|e| format!("{}: {e}", dir.display()))?;
    let sp = dir.join(format!("{name}.sp"));
    std::fs::write(&sp, deck).map_err(|e| format!("{}: {e}", sp.display()))?;
    let child = Command::new("ngspice")
        .args(["-b", &format!("{name}.sp")])
        .current_dir(dir)
        // One thread per ngspice: we run many in parallel, and threaded
        // device evaluation sums in varying order (results must be repeatable).
        .env("OMP_NUM_THREADS", "1")
        .stdout(std::process::Stdio::piped())
        .stderr(std::process::Stdio::piped())
        .spawn()
        .map_err(|e| format!("cannot run ngspice: {e}"))?;
    // A run that never returns (KLU on diode_2's DC point spun for 45 min)
    // would hang CI: past TIMEOUT_S it is killed and reported.
    let (pid, (tx, rx)) = (child.id(), std::sync::mpsc::channel::<()>());
    let watch = std::thread::spawn(move || {
        if rx.recv_timeout(std::time::Duration::from_secs(limit_s)).is_err() {
            let _ = Command::new("kill").args(["-9", &pid.to_string()]).status();
            return true;
        }
        false
    });
    let out = child.wait_with_output().map_err(|e| format!("cannot run ngspice: {e}"))?;
    let _ = tx.send(());
    if watch.join().unwrap_or(false) {
        return Err(format!("{}: ngspice did not finish in {limit_s} s (killed)", sp.display()));
    }
    let stdout = String::from_utf8_lossy(&out.stdout);
    let stderr = String::from_utf8_lossy(&out.stderr);
    let log = dir.join(format!("{name}.log"));
    std::fs::write(&log, format!("{stdout}\n--- stderr ---\n{stderr}")).ok();
    if let Some(why) = no_dc_point(&format!("{stdout}{stderr}")) {
        return Err(format!("{}: ngspice found no DC operating point ({why})", log.display()));
    }
    let mut vals = Vec::new();
    for l in stdout.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 3 && t[0] == "THM" {
            let v = t[2].parse::<f64>().unwrap_or(f64::NAN);
            vals.push((t[1].to_string(), v));
        }
    }
    if vals.is_empty() || !out.status.success() {
        let err = stderr.lines().chain(stdout.lines()).find(|l| l.to_lowercase().contains("error")).unwrap_or("no results");
        return Err(format!("{}: ngspice failed: {}", sp.display(), err.trim()));
    }
    Ok(vals)
}

/// A run whose DC point only a transient ramp reached has no DC point: its
/// currents and levels are the ramp's residue (a node with no DC path, e.g.
/// an untied substrate; see extract::tie_substrate). Returns the sign seen.
pub fn no_dc_point(log: &str) -> Option<&'static str> {
    ["singular matrix", "source stepping failed", "Transient op started"].into_iter().find(|s| log.contains(s))
}

/// A `save` line naming every v(..) and i(..) the control text uses. Without
/// it each transient keeps every node and branch of the extracted netlist in
/// memory until the run ends (fa_1: 1 GB over 735 transients, and slower).
pub fn save_line(ctl: &str) -> String {
    let mut v = std::collections::BTreeSet::new();
    for (i, _) in ctl.match_indices('(') {
        let Some(k) = ctl[..i].chars().last() else { continue };
        let before = ctl[..i - 1].chars().last();
        if !(k == 'v' || k == 'i') || before.map(|c| c.is_alphanumeric() || c == '_').unwrap_or(false) { continue; }
        if let Some(j) = ctl[i..].find(')') {
            v.insert(format!("{k}({})", ctl[i + 1..i + j].to_lowercase()));
        }
    }
    format!("save {}", v.into_iter().collect::<Vec<_>>().join(" "))
}

pub fn to_map(v: &[(String, f64)]) -> BTreeMap<String, f64> {
    v.iter().cloned().collect()
}

/// Read an ngspice `wrdata` file: rows of (x, y1, x, y2, ...) -> (x, [y...]).
pub fn read_wrdata(path: &Path) -> Result<Vec<(f64, Vec<f64>)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut rows = Vec::new();
    for l in text.lines() {
        let v: Vec<f64> = l.split_whitespace().filter_map(|x| x.parse().ok()).collect();
        if v.len() >= 2 {
            rows.push((v[0], v.iter().skip(1).step_by(2).copied().collect()));
        }
    }
    if rows.is_empty() {
        return Err(format!("{}: no data", path.display()));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    /// A deck that never ends is killed and reported, not waited for.
    #[test]
    fn endless_run_is_killed() {
        if std::process::Command::new("ngspice").arg("--version").output().is_err() { return; }
        let dir = std::env::temp_dir().join(format!("thimble_endless_{}", std::process::id()));
        let deck = "* endless\nV1 a 0 1\nR1 a 0 1k\n.control\nlet k = 0\nwhile k < 1\n  op\nend\n.endc\n.end\n";
        let t = std::time::Instant::now();
        let e = super::run_within(&dir, "endless", deck, 2).unwrap_err();
        assert!(e.contains("did not finish in 2 s"), "{e}");
        assert!(t.elapsed().as_secs() < 30);
        let _ = std::fs::remove_dir_all(&dir);
    }

    /// tests/cases/sim_floating_node.sp: a node reached by capacitors only.
    #[test]
    fn floating_node_is_caught() {
        if std::process::Command::new("ngspice").arg("--version").output().is_err() {
            eprintln!("ngspice not installed: skipped");
            return;
        }
        let deck = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/sim_floating_node.sp")).unwrap();
        let dir = std::env::temp_dir().join(format!("thimble_floating_{}", std::process::id()));
        let e = super::run(&dir, "floating", &deck).unwrap_err();
        assert!(e.contains("floating.log: ngspice found no DC operating point"), "{e}");
        // the same deck with the node tied runs
        let tied = deck.replace("C2 sub 0", "R2 sub 0 1k\nC2 sub 0");
        assert!(super::run(&dir, "tied", &tied).is_ok());
        let _ = std::fs::remove_dir_all(&dir);
    }
}
