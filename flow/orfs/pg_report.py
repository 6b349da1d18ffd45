#!/usr/bin/env python3
"""reports/orfs_<design>_pg.md for `make orfs-pg` (flow/orfs/pg_run.sh).

  pg_report.py DESIGN OUT REPORT

Reads OUT/thm_sc (ORFS logs, signoff/figures.txt, time.txt, the routed netlist
signoff/final_pg.v, pg_check.log), the damaged copies' sign-off and, when
present, the plain run's figures (build/orfs/DESIGN/figures.json, make orfs) for
the cost of the switched domain."""
import json
import os
import re
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from compare import read  # noqa: E402


def fmt(v, f):
    if v is None:
        return "-"
    try:
        return f.format(v)
    except (ValueError, TypeError):
        return str(v)


def main():
    design, out, report = sys.argv[1:4]
    f = read(out, "thm_sc", design) or {}
    so = os.path.join(out, "thm_sc", "signoff")
    cells = Counter()
    v = os.path.join(so, "final_pg.v")
    if os.path.exists(v):
        for m in re.finditer(r"^\s*(thm_sc__\w+)\s", open(v).read(), re.M):
            cells[m.group(1)] += 1
    pgc = ""
    p = os.path.join(so, "pg_check.log")
    if os.path.exists(p):
        pgc = next((ln.strip() for ln in open(p) if ln.startswith("THM pg check")), "")
    logs = os.path.join(out, "thm_sc", "logs", "thm_sc", design, "base")
    thm = []
    for name in sorted(os.listdir(logs)) if os.path.isdir(logs) else []:
        if name.endswith(".log"):
            thm += [ln.strip() for ln in open(os.path.join(logs, name), errors="replace") if ln.startswith("THM pg")]
    plain, plain_src = {}, "build/orfs/<design>/figures.json"
    pj = os.path.join(os.path.dirname(os.path.dirname(out)), "orfs", design, "figures.json")
    if os.path.exists(pj):
        plain = json.load(open(pj)).get("thm_sc", {})
    else:
        # not run in this tree: the committed table of `make orfs` (thm_sc column)
        from compare import ROWS
        md = os.path.join(os.path.dirname(os.path.abspath(report)), f"orfs_{design}.md")
        if os.path.exists(md):
            lab = {label.strip(): key for label, key, _ in ROWS}
            for ln in open(md):
                c = [x.strip() for x in ln.strip().strip("|").split("|")]
                if len(c) >= 2 and c[0] in lab:
                    k = lab[c[0]]
                    if k.startswith("stage") and "/" in c[1]:
                        w, cpu = (x.strip() for x in c[1].split("/"))
                        plain[k + "_s"], plain[k + "_cpu_s"] = w, cpu
                    else:
                        try:
                            plain[k] = float(c[1])
                        except ValueError:
                            plain[k] = c[1]
            plain_src = f"reports/orfs_{design}.md"
    dmg = {}
    for c in ("sleep", "kapwr"):
        t = os.path.join(out, f"damaged_{c}", "signoff.txt")
        dmg[c] = [ln.strip() for ln in open(t)] if os.path.exists(t) else []
    n = lambda pat: sum(k for c, k in cells.items() if re.search(pat, c))  # noqa: E731
    rows = [
        ("cell area (um^2, no taps/fill; headers included)", "cell_area_um2", "{:.1f}"),
        ("core area (um^2)", "core_area_um2", "{:.1f}"),
        ("cell count (no taps/fill)", "cell_count", "{:.0f}"),
        ("target clock period (ns)", "period_ns", "{:.2f}"),
        ("worst setup slack at the target (ns, tt, SPEF)", "worst_slack_ns", "{:.3f}"),
        ("TNS at the target (ns)", "tns_ns", "{:.3f}"),
        ("setup-limited period (ns)", "min_period_setup_ns", "{:.3f}"),
        ("hold-limited period (ns; none: met at every period)", "min_period_hold_ns", "{:.3f}"),
        ("smallest closing period, the larger of the two (ns)", "min_period_ns", "{:.3f}"),
        ("total power at the target (mW, activity 0.2 on inputs)", "power_mw", "{:.3f}"),
        ("wirelength (um, detailed route)", "wirelength_um", "{:.0f}"),
        ("Magic DRC (full) errors", "drc_magic", "{:.0f}"),
        ("KLayout sky130A_mr.drc errors (feol=1 beol=1 offgrid=1)", "drc_klayout", "{:.0f}"),
        ("LVS (netgen, supplies included)", "lvs", "{}"),
        ("ORFS synthesis to finish, wall (s)", "flow_s", "{}"),
    ] + [(f"  stage {k} {nm}: wall / CPU (s)", f"stage{k}", "") for k, nm in
         ((1, "synth"), (2, "floorplan"), (3, "place"), (4, "cts"), (5, "route"), (6, "finish"))] + [
        ("sign-off: DRC x2, LVS, figures (s)", "signoff_s", "{}"),
        ("period search (s)", "period_s", "{}"),
        ("after ORFS: sign-off, intent, period search, both damaged copies (s)", "post_s", "{}"),
    ]
    L = [f"# {design} in a switched power domain on thm_sc (ORFS)", "",
         f"Written by `make orfs-pg DESIGN={design}` (flow/orfs/pg_run.sh, flow/orfs/pg_report.py); "
         "how it is built: docs/orfs.md \"The power-gated gcd\". One ORFS run (NUM_CORES 2) with "
         "`include $(PLATFORM_DIR)/pg.mk`; the sign-off is flow/orfs/signoff.sh as for `make orfs`, "
         "plus the intent check flow/orfs/platform/pg_check.tcl on the final database. "
         "Times are wall seconds on a machine shared with other jobs. "
         f"The plain column is the same design without the switched domain, from {plain_src}.", "",
         "| figure | power-gated | plain thm_sc (make orfs) |", "|---|---|---|"]
    for label, key, form in rows:
        if key.startswith("stage") and not key.endswith("_s"):
            a = f"{fmt(f.get(key + '_s'), '{}')} / {fmt(f.get(key + '_cpu_s'), '{}')}"
            b = f"{fmt(plain.get(key + '_s'), '{}')} / {fmt(plain.get(key + '_cpu_s'), '{}')}" if plain else "-"
        else:
            a, b = fmt(f.get(key), form), fmt(plain.get(key), form) if plain else "-"
        L.append(f"| {label} | {a} | {b} |")
    L += ["", "## Power-gating cells in the routed netlist", "",
          "| cell | count | placed by |", "|---|---|---|",
          f"| thm_sc__srdfxtp_1 (retention flop) | {cells.get('thm_sc__srdfxtp_1', 0)} | synthesis (pg_retention_synth.tcl: every flop) |",
          f"| other flip-flops / latches | {n(r'__(df|dl)(?!clkp)')} | - |",
          f"| thm_sc__hdrsleep2h_4 (two-row header) | {cells.get('thm_sc__hdrsleep2h_4', 0)} | pdngen (define_power_switch_cell, -power_switch_cell) |",
          f"| thm_sc__bufkapwr_* (always-on: SAVE, RESTORE, SLEEP) | {n(r'__bufkapwr_')} | synthesis (insbuf on the port nets) |",
          f"| thm_sc__tapkapwr_1 (nwell on KAPWR) | {cells.get('thm_sc__tapkapwr_1', 0)} | tapcell after pdngen (pg_post_pdn.tcl) |",
          f"| thm_sc__tap_1 | {cells.get('thm_sc__tap_1', 0)} | - (must be 0: its nwell would sit on VIRTPWR) |",
          "", f"Intent on the final database: `{pgc or 'not run'}`.", "",
          "Flow messages:", ""] + [f"- `{t}`" for t in dict.fromkeys(thm)]
    L += ["", "## Damaged copies (must fail)", ""]
    pgd = os.path.join(out, "damaged_sleep", "pg_check.log")
    if os.path.exists(pgd):
        dmg["sleep"] += [f"FAIL intent: {ln.strip()}" for ln in open(pgd) if ln.startswith("THM ERROR")]
    for c, what in (("sleep", "one header's SLEEP moved to thm_save in the database, layout as routed"),
                    ("kapwr", "the routing at one retention flop's KAPWR pin cut from the GDS")):
        fails = [x for x in dmg[c] if x.startswith("FAIL")]
        L.append(f"- {c}: {what}: " + ("; ".join(fails) if fails else "no sign-off failure (the check is blind)"))
    os.makedirs(os.path.dirname(report), exist_ok=True)
    open(report, "w").write("\n".join(L) + "\n")
    print(f"pg_report: {report}")


if __name__ == "__main__":
    main()
