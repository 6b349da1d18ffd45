#!/usr/bin/env python3
"""The kit's DRC deck on kitqa's `wells` findings (see wells_pairs.py).
usage: confirm_wells.py LIB GDS FINDINGS REF OUTDIR
Runs wells_pairs.py, then sky130A_mr.drc through flow/drc_klayout.sh (-rd feol=1 -rd beol=1 -rd offgrid=1: the deck checks nothing without all three; wells and implants
are front-end layers) on the pairs, and blames each marker on its row: a cell's
wells-band departure is flagged when the deck marks its row within 0.5 um of an
abutment edge; the control row (REF between REF) must be clean there.
Writes OUTDIR/wells_<LIB>.tsv: DRC-flagged|DRC-clean, the rules, the cell.
Exit 1 if a departure is flagged: then the band departure is a real defect,
which kitqa's default mode (wells band = thm_sc's convention) would miss."""
import os, re, subprocess, sys, xml.etree.ElementTree as ET

lib, gds, findings, ref, out = sys.argv[1:6]
os.makedirs(out, exist_ok=True)
pairs = os.path.abspath(os.path.join(out, f"wells_{lib}.gds"))
r = subprocess.run(["klayout", "-b", "-r", os.path.join(os.path.dirname(os.path.abspath(__file__)), "wells_pairs.py"),
                    "-rd", f"lib={lib}", "-rd", f"gds={gds}", "-rd", f"findings={findings}", "-rd", f"ref={ref}", "-rd", f"out={pairs}"],
                   capture_output=True, text=True)
if r.returncode != 0:
    print(r.stdout.strip() or r.stderr.strip()[-300:]); sys.exit(2)
rows = [l.split() for l in open(pairs[:-4] + ".rows")]
# the kit deck through the project's one runner (flow/drc_klayout.sh: feol, beol, offgrid on)
rep = pairs[:-4] + ".lyrdb"
env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK=os.environ.get("PDK", "sky130A"))
r = subprocess.run([os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "drc_klayout.sh"), pairs, f"{lib}_wells_pairs", rep],
                   capture_output=True, text=True, env=env)
if r.returncode != 0 or not os.path.exists(rep):
    print(f"confirm_wells: the kit deck failed on {pairs}: {r.stderr.strip()[-300:]}"); sys.exit(2)
marks = []  # (rule, x, y) centres in um
for it in ET.parse(rep).getroot().iter("item"):
    cat = (it.findtext("category") or "").strip("'")
    for v in it.iter("value"):
        nums = [float(x) for x in re.findall(r"-?\d+\.?\d*", v.text or "")]
        if len(nums) >= 4:
            xs, ys = nums[0::2], nums[1::2]
            marks.append((cat, xs, ys))
hits = {}
for cat, xs, ys in marks:
    for y0, y1, cell, e0, e1 in rows:
        y0, y1, e0, e1 = float(y0), float(y1), float(e0), float(e1)
        if min(ys) <= y1 and max(ys) >= y0 and any(min(xs) - 0.5 <= e <= max(xs) + 0.5 for e in (e0, e1)):
            hits.setdefault(cell, set()).add(cat)
control = hits.get(rows[0][2], set())
lines = []
n = [0, 0]
planted = hits.get("PLANTED_GAP", set())
if not planted:
    print(f"confirm_wells: the kit deck flags nothing at the planted 0.2 um gap in {pairs}: it checks nothing"); sys.exit(2)
for cell in dict.fromkeys(r[2] for r in rows[1:-1]):
    rules = sorted(hits.get(cell, set()) - control)
    ok = bool(rules)
    n[0 if ok else 1] += 1
    lines.append(f"{'DRC-flagged' if ok else 'DRC-clean'}\t{','.join(rules) or 'no marker at the abutment edges'}\t{cell}")
with open(os.path.join(out, f"wells_{lib}.tsv"), "w") as fh:
    fh.write("\n".join(lines) + f"\nplanted gap: {','.join(sorted(planted))}\ncontrol {ref}: {','.join(sorted(control)) or 'clean'}\n{n[0]} flagged by the deck, {n[1]} clean\n")
print(f"{lib}: kit DRC deck on the wells-band departures: {n[0]} cells flagged, {n[1]} clean (control {ref}: {','.join(sorted(control)) or 'clean'}) -> {out}/wells_{lib}.tsv")
sys.exit(1 if n[0] else 0)
