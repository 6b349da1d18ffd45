"""thm_sc__srdfxtp_1: retention flip-flop layout (WIP, not built by make: 59 sites = 28.3 um is wider than the 14 um tap pitch, so the abutment array fails LU.2/LU.3).

Slot grid: every contact and gate column sits on an li1 pin track
(x = 0.24 + 0.48k). n stacks at the bottom, p stacks at the top, aligned
column by column. Each net with terminals in more than one column gets one
horizontal met1 track; each terminal reaches it with a vertical li1 stub and
an mcon. Track assignment is a small backtracking search over the
per-column li1 spacing constraints."""
import os, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
from thm_layout import Cell, template
import pg_cells

T = template()
D = T["cells"].get("srdfxtp_1") or dict(
    sites=57, yn=0.33, wn=0.42, yp=3.03, wp=0.64, wnq=0.65, wpq=1.0,
    yng=1.04, ypg=2.06, ythru=1.48, ysup=2.48, first=1)

# groups of aligned stacks: (n nets, p nets, wn, wp); even index = contact, odd = gate
# N = no diffusion, "-" = diffusion without contact or gate (lets the other
# row's gate sit here so that no two columns want opposite track orders)
N = None
GROUPS = [
    (["ckb", "CLK", "VGND"], ["ckb", "CLK", "VPWR"], 0),
    (["s1", "CLK", "m2", "m1", "VGND", "m2", "mkn", "CLK", "m1", "ckb", "D", N, N],
     ["s1", "ckb", "m2", "m1", "VPWR", "m2", "mkp", "ckb", "m1", "-", "-", "CLK", "D"], 0),
    (["Q", "s1", "VGND"], ["Q", "s1", "VPWR"], 1),
    # slave latch, then the balloon latch sharing the bn column
    (["s2", "s1", "VGND", "s2", "skn2", "rn", "skn1", "ckb", "s1", "-", "-", "-", "-", "RESTORE", "bn",
      "-", "-", "-", "bn", "b", "VGND", "bn", "bkn", "sn", "b", "SAVE", "s2"],
     ["s2", "s1", "VPWR", "s2", "skp2", "-", "-", "-", "-", "RESTORE", "skp1", "CLK", "s1", "rn", "bn",
      "b", "KAPWR", "bn", "bkp", "SAVE", "b", "sn", "s2", N, N, N, N], 0),
    (["sn", "SAVE", "VGND", "RESTORE", "rn"], ["sn", "SAVE", "KAPWR", "RESTORE", "rn"], 0),
]
PINS = {"CLK": (0, 1), "D": (1, 10), "Q": (2, 0), "SAVE": (4, 1), "RESTORE": (4, 3)}
SUP = ("VGND", "VPWR", "KAPWR")

c = Cell("srdfxtp_1", D["sites"])
c.frame()
R = c.R
s = R["licon_size"] / 2
e = R["li1_licon_enc_end"]
pe = s + R["poly_licon_enc_end"]          # half height of a poly-contact li1 pad
sp = R["li1_space"]
mt = T["tracks"]
TR = {k: round(mt["met1_offset"] + k * mt["met1_pitch"], 4) for k in range(1, 8)}
ysup = D["ysup"]

# ---- devices ----
cols = []   # per slot: dict(x, n=(kind, net, lo, hi), p=...)
k = D["first"]
stacks = []
for gi, (nn, pn, q) in enumerate(GROUPS):
    wn, wp = (D["wnq"], D["wpq"]) if q else (D["wn"], D["wp"])
    x0 = c.track(k) - s - R["diff_licon_enc"]
    pat = "".join("c" if i % 2 == 0 else "g" for i in range(len(nn)))
    # stack() packs columns tightly; we draw our own wide-pitch strips instead
    xs = [c.track(k + i) for i in range(len(nn))]
    stacks.append((gi, xs, nn, pn, wn, wp))
    k += len(nn) + 1
assert k <= D["sites"], k


def strip(kind, xs, nets, w):
    y0, y1 = (D["yn"], D["yn"] + w) if kind == "n" else (D["yp"] - w, D["yp"])
    i = 0
    while i < len(nets):
        if nets[i] is None:
            i += 1
            continue
        j = i
        while j + 1 < len(nets) and nets[j + 1] is not None:
            j += 1
        assert i % 2 == 0 and j % 2 == 0 and nets[i] != "-" and nets[j] != "-", (kind, nets)
        c.rect("diff", xs[i] - s - R["diff_licon_enc"], y0, xs[j] + s + R["diff_licon_enc"], y1)
        i = j + 1
    pitch = R["licon_size"] + R["licon_space"]
    n = int((w - 2 * R["diff_licon_enc"] + R["licon_space"]) / pitch + 1e-9)
    span = n * pitch - R["licon_space"]
    g = T["library"]["mfg_grid"]
    ly0 = round(((y0 + y1) / 2 - span / 2) / g) * g
    for i in range(0, len(nets), 2):
        if nets[i] not in (None, "-"):
            for j in range(n):
                c.licon(xs[i], ly0 + s + j * pitch)
    return y0, y1, ly0 - e, ly0 + span + e


def pcontact(x, y):
    """poly licon with its npc kept local: full-width npc bands would cover
    the diffusion licons of the wide Q devices (licon.4a)."""
    ex, ey = s + R["poly_licon_enc"], s + R["poly_licon_enc_end"]
    c.licon(x, y)
    c.rect("poly", x - ex, y - ey, x + ex, y + ey)
    n = s + R["npc_licon_enc"]
    c.rect("npc", x - n, y - n, x + n, y + n)


slots = []
for gi, xs, nn, pn, wn, wp in stacks:
    ny0, ny1, nl0, nl1 = strip("n", xs, nn, wn)
    py0, py1, pl0, pl1 = strip("p", xs, pn, wp)
    L = R["poly_width"] / 2
    for i, x in enumerate(xs):
        a, b = nn[i], pn[i]
        a = None if a == "-" else a
        b = None if b == "-" else b
        tn = tp = None
        if i % 2 == 0:
            if a:
                tn = ("c", a, 0.0 if a == "VGND" else nl0, nl1)
            if b:
                tp = ("c", b, pl0, c.h if b == "VPWR" else pl1)
        elif a and a == b:
            yt = D["ythru"]
            c.rect("poly", x - L, ny0 - R["poly_endcap"], x + L, py1 + R["poly_endcap"])
            pcontact(x, yt)
            tn = ("g", a, yt - pe, yt + pe)
        else:
            if a:
                c.rect("poly", x - L, ny0 - R["poly_endcap"], x + L, D["yng"])
                pcontact(x, D["yng"])
                tn = ("g", a, D["yng"] - pe, D["yng"] + pe)
            if b:
                c.rect("poly", x - L, D["ypg"], x + L, py1 + R["poly_endcap"])
                pcontact(x, D["ypg"])
                tp = ("g", b, D["ypg"] - pe, D["ypg"] + pe)
        if tp and tn and tp[1] == tn[1]:
            tn = ("j", a, tn[2], tp[3])
            tp = None
        slots.append(dict(x=x, n=tn, p=tp, gi=gi, i=i))
        if b == "KAPWR":
            c.mcon(x, ysup)
            c.via(x, ysup)

# ---- routing: nets in more than one slot ----
netslots = {}
for si, sl in enumerate(slots):
    for r in ("n", "p"):
        t = sl[r]
        if t and t[1] not in SUP:
            netslots.setdefault(t[1], set()).add(si)
nets = sorted((n for n, v in netslots.items() if len(v) > 1),
              key=lambda n: -(max(netslots[n]) - min(netslots[n])))
kap = {si for si, sl in enumerate(slots) if sl["p"] and sl["p"][1] == "KAPWR"}


def span(t, y):
    return min(t[2], y - s), max(t[3], y + s)


JOIN = {}
TWO = ()              # nets allowed two met1 tracks (none needed so far)


def yopts(t, si, assign):
    """li1 spans this terminal may take: one per track of its net."""
    if t[1] not in assign:
        return [(t[2], t[3], None)]
    tks = assign[t[1]]
    if len(tks) == 2 and JOIN.get(t[1]) == si:
        a, b = span(t, TR[tks[0]]), span(t, TR[tks[1]])
        return [(min(a[0], b[0]), max(a[1], b[1]), tks)]
    return [span(t, TR[k]) + ((k,),) for k in tks]


def slot_choice(si, assign):
    sl = slots[si]
    tn, tp = sl["n"], sl["p"]
    if not tn or not tp:
        return [yopts(t, si, assign)[0] if t else None for t in (tn, tp)]
    for a in yopts(tn, si, assign):
        for b in yopts(tp, si, assign):
            if a[1] + sp <= b[0] + 1e-9:
                return [a, b]
    return None


def ok(assign):
    used = {}
    for n, tks in assign.items():
        lo, hi = min(netslots[n]), max(netslots[n])
        for tk in tks:
            if tk in (6, 7) and any(lo <= q <= hi for q in kap):
                return False
            for (a, b) in used.get(tk, []):
                if not (hi < a or lo > b):
                    return False
            used.setdefault(tk, []).append((lo, hi))
    for si in range(len(slots)):
        if slot_choice(si, assign) is None:
            return False
    return True


def cands(n):
    for a in range(1, 8):
        yield (a,), None
    for a in range(1, 8 if n in TWO else 1):
        for b in range(a + 1, 8):
            for j in sorted(netslots[n]):
                yield (a, b), j


def solve(i, assign):
    if i == len(nets):
        return assign
    for tk, j in cands(nets[i]):
        assign[nets[i]] = tk
        if j is not None:
            JOIN[nets[i]] = j
        if ok(assign):
            r = solve(i + 1, assign)
            if r:
                return r
        del assign[nets[i]]
        JOIN.pop(nets[i], None)
    return None


A = solve(0, {})
assert A, "no track assignment"
print("tracks:", A, JOIN)
hw = s + R["mcon_met1_enc"]
he = s + R["mcon_met1_enc_end"]
wires = {}
for si, sl in enumerate(slots):
    x = sl["x"]
    ch = slot_choice(si, A)
    for r, t, cc in (("n", sl["n"], ch[0]), ("p", sl["p"], ch[1])):
        if not t:
            continue
        lo, hi, tks = cc
        for tk in tks or ():
            c.mcon(x, TR[tk])
            wires.setdefault((t[1], tk), []).append(x)
        c.li(x - s, lo, x + s, hi)
for (n, tk), xs in wires.items():
    y = TR[tk]
    c.met1(min(xs) - he, y - hw, max(xs) + he, y + hw)
for name, (gi, i) in PINS.items():
    sl = [q for q in slots if q["gi"] == gi and q["i"] == i][0]
    t = sl["n"]
    lo, hi = t[2], t[3]
    if name in A:
        lo, hi = span(t, TR[A[name][0]])
    c.pin(name, sl["x"] - s, lo, sl["x"] + s, hi)
pg_cells._supply_track(c, "KAPWR", ysup)
c.write()
