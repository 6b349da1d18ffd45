# Power gating in thm_sc: sleep headers, footers and always-on buffers

Cells: `thm_sc__hdrsleep_1/2/4` (headers) and `thm_sc__bufkapwr_1/2/4/8`
(always-on buffers), drawn by `cells/lib/pg_cells.py` on `thm_layout`, sizes
in `cells/<name>/cell.toml [layout]`. Measurements: `reports/headers.md`
(`make headers`), `reports/aopt.md` (`make aopt`), `reports/ppa.md`
(`make ppa`, every cell against its nearest kit cell).

## The switched row and the names of its nets

In a power-gated row the rails carry the switched supply: the top rail (li1 +
met1, the one every logic cell calls VPWR) is the net **VIRTPWR**, the bottom
rail is VGND. A logic cell in that row is the same cell as anywhere else: its
pin is still named VPWR, and the flow connects that pin to the net VIRTPWR
(OpenROAD: `add_global_connection -net VIRTPWR -inst_pattern <gated cells>
-pin_pattern ^VPWR$`). Pin names are the cell's view of its terminals; nets are
the row's. Only two kinds of cell see both supplies and so name them apart:

| cell | top rail pin | true supply | body |
|---|---|---|---|
| header `hdrsleep_*` | **VIRTPWR** (li1 + met1 rail, SHAPE ABUTMENT) | **VPWR**, met2 track across the cell | VPB (nwell) |
| always-on `bufkapwr_*` | VPWR, pass-through: no device on it | **KAPWR**, met2 track across the cell | VPB (nwell) |
| well tap `tapkapwr_1` | VPWR, pass-through | **KAPWR**, met2 track: the N-tap (nwell) | VPB tied to KAPWR |

So in a gated row the header's VIRTPWR pin and every logic cell's VPWR pin sit
on one rail net (VIRTPWR), and the header's VPWR pin reaches the always-on
supply through a met2 track, away from the rail.

## Wells: VPB stays on the always-on supply

As `docs/template.md` explains, no logic cell ties its nwell: the nwell is the
body net VPB, tied only by tap cells. In a gated row VPB must be the always-on
supply (the true VPWR, which is also what KAPWR is tied to), never VIRTPWR:
the headers' pfet bodies must not follow the switched rail, and an nwell that
discharged with VIRTPWR would forward-bias the p+ junctions of the always-on
buffers in the same row. Both new cell kinds therefore:

- share the row's continuous nwell (nwell over the upper half, 0.19 past the
  edges, like every cell), with the pfet bodies on VPB;
- do **not** tie it themselves. A separate nwell island for the always-on
  buffer was rejected: nwell spacing is 1.27 um and the neighbours' nwell
  reaches 0.19 past their edges, so an island would need about 1.1 um of empty
  cell at each side (2.2 um, 4.5 sites more per buffer), and it would still
  need an N-tap of its own. With a shared well, the row's tap decides VPB.

Consequence: a gated row uses `thm_sc__tapkapwr_1` (1 site, like `tap_1`),
a well tap whose N-tap goes by li1, mcon and via to the met2 **KAPWR** track at
y = 2.48 (the bufkapwr track; LEF pin KAPWR USE POWER on met2) and whose P-tap
goes to VGND; the top rail passes through, labelled VPWR as in bufkapwr, with
nothing on it. `thm_sc__tap_1` stays the tap of always-on rows: it ties the
nwell to its top rail, which in a gated row would be VIRTPWR. In a row with
tapkapwr_1, VPB = KAPWR = the true VPWR; the headers' measurements
(`make headers`) put VPB on VPWR, the same net. Two rows flipped about a
shared top edge share its rail and its nwell, so both are gated (tapkapwr_1)
or both always-on (tap_1): a tap_1 in the shared well would tie KAPWR to
VIRTPWR through the nwell.

## Sleep header (`hdrsleep_1/2/4`)

- `sky130_fd_pr__pfet_01v8_hvt` fingers of W = 1.1 um, L = 0.15 um, on one
  diffusion strip in the upper half; hvtp over the nwell half of the cell.
  The hvt device keeps the off leakage of the gated block low.
- SLEEP drives the gates directly: SLEEP = 1 turns the pfets off (the gated
  block is cut from the supply), SLEEP = 0 turns them on. No inverter, so the
  header draws nothing from VIRTPWR and SLEEP needs no supply of the gated domain.
- Drains (every other contact column) strap up in li1 to the top rail, VIRTPWR;
  sources go through mcon + via to a met2 bar, the VPWR pin, at y = 2.48 across
  the cell. All met2 stops 0.07 um (half the met2 spacing) inside every edge, so
  two cells' met2 never meet across an edge, whatever abuts.
- hvtp ends 0.19 um (half the hvtp spacing) below the top edge
  (`hvtp_inset`): two hvt cells in facing rows that touched at a corner gave
  KLayout hvtp.1/hvtp.2 in the abutment array; 0.11 um of hvtp still covers the
  pfet diffusion's top.
- Each drain column also has two mcons and a met1 strip up to the met1 rail
  (li1 is about 12 ohm/sq, a 1.4 um li1 strap alone would add ~100 ohm per
  column). The measurements use Magic's C-only extraction, so Ron in
  `reports/headers.md` is the devices' alone; the wiring, now met1 in parallel
  with li1, adds a few per cent.
- VGND is the bottom rail, passed through (no device on it), kept so the row's
  rails run on; there is no VNB pin (no device on the pwell).

### Widths: why 4.4, 8.8 and 17.6 um

The measurements (`reports/headers.md`, extracted, tt/ss/ff) give Ron close to
5.0 kohm um at tt and 6.5 kohm um at ss 100 C 1.6 V: 1139 / 577 / 292 ohm at tt
(R+C extraction; the hand-written schematic alone gives 945 ohm for the _1, so the
met2/contact wiring adds about 20 % to the channel's 4.2 kohm um).
Each header's stated load current (`swing_load_a` in its `cell.toml`) is what
keeps VIRTPWR within 5 % of VDD at the slow corner: 50, 100 and 200 uA.
(First stated as 55/110/220 uA from a C-only extraction, 4.6 % drop at ss;
with the R+C extraction that `thimble char` uses, the wiring resistance took
VIRTPWR 0.5-1.8 mV below 0.95 VDD at ss, so the rating was lowered, not the
check.) A 27 um row segment between two
met4 straps (the hs pdn pitch, one header per row and strap) holds about 25
x1 cells; at about 40 fJ per x1 output transition (`reports/ppa.md`),
50 uA at 1.8 V is 25 cells each switching at about 90 MHz on average, 200 uA
at 360 MHz. So the _1 suits low-activity segments, the _2 moderate activity and
the _4 a fully active segment (or one header for two segments). The factor 2 between widths keeps a designer within 2x
of the needed width; below 4 fingers the VPWR met2 track and contacts dominate
the area, above 16 a second header per segment is the better choice (it halves
the rail current too).

Off leakage (SLEEP = VDD, VIRTPWR at 0 V, current from VPWR) is 13 / 26 / 52 pA
at tt, 10 / 21 / 42 pA at ss 100 C 1.6 V and 27 / 53 / 106 pA at ff -40 C 1.95 V,
about 3 pA per um of hvt width, the same as the hand-written schematic simulated
alone (13.1 pA for hdrsleep_1 at tt); the load current is 1.9e6 to 4.8e6 times
the leakage (pass level 1000, `flow/pg/pg.toml`). The supply voltage moves it more
than the temperature in the model (tt 25 C: 7.8 pA at 1.6 V, 13 pA at 1.8 V;
tt 100 C 1.8 V: 36 pA), hence ss 100 C 1.6 V below tt.

Earlier reports said 6.7 nA (C-only) and then 76 nA (R+C), nearly the same at
every corner: both were artefacts. A header has no VNB pin, so Magic leaves the
p-substrate under it as an internal node reached by capacitors only (VSUBS, with
extresist `w_n38_n49#`). In DC that node has no conductance, the operating point's
matrix is singular, ngspice gives up gmin and source stepping and falls back to a
transient op, and the "DC" currents are that ramp's residue (with R+C's extra
nodes a larger one). `flow/pg/pgsim.py` now ties such a node to VGND (the rows
tie the substrate to VGND through the tap cells; Magic's output is kept as
`<cell>.magic.spice`) and refuses any run in which ngspice found no DC point
(`make pg-test` feeds it a floating node). Wake-up of a
1 pF gated load from 0 V to 90 % VDD: 4.3 / 2.2 / 1.1 ns at tt, 5.7 / 2.9 /
1.5 ns at ss (an RC with Ron: 1 pF x 1139 ohm x ln 10 = 2.6 ns plus the
non-linear start).

### OpenROAD

`make pswitch-test` (`flow/pswitch/`) reads the sky130hs technology LEF and
our LEF (written from `build/gds` by `thimble lef`), links a tiny netlist and
runs `define_power_switch_cell -name <hdr> -control SLEEP -power_switchable
VIRTPWR -power VPWR -ground VGND` for each header: accepted. It also checks
the roles pdngen relies on (VPWR USE POWER on met2 only, inside the cell;
VIRTPWR USE POWER on the met1 top rail; SLEEP a signal input), and two damaged
LEFs (VIRTPWR renamed: OpenROAD's PDN-1047; VPWR moved to met1) are refused.

pdngen's own insertion (`define_pdn_grid -power_switch_cell`) does **not**
place these one-row headers: it keeps only switch cells that overlap two rows
(PDN-0223 "lack of available rows"). With a stand-in two-row LEF on rows of
site `unit`, pdngen inserted one switch per row and strap, each overlapping the
one of the next row (R0 and MX at 3.33 um steps, 6.66 um tall). What works is
the two-row header below on rows of the kit's double-height site.

## Two-row sleep header (`hdrsleep2h_4`)

- 9 sites x 6.66 um, `SITE unitdbl` (the hs tech LEF's double-height site,
  0.48 x 6.66): the one-row header (8 hvt pfet fingers of 1.1 um) at R0 and its
  mirror image above, so the rails are VGND (bottom), **VIRTPWR** (the middle
  rail, which the two rows share), VGND (top); one nwell across the middle,
  hvtp of each row kept 0.19 um off the middle rail (0.38 apart).
- The two met2 VPWR tracks are joined by a **met2 spine** (1.6 um wide, the
  strap width) across the middle rail: pdngen lands its via stack from the
  met4 VPWR strap on it. The upper row's gates reach the lower SLEEP contact by
  a poly strap on track 0, left of the diffusion (no device forms).
- Total W 17.6 um, as hdrsleep_4 (rated the same 200 uA); `make headers`
  measures it with the rest: Ron 288 / 372 / 255 ohm at tt / ss / ff against
  hdrsleep_4's 292 / 375 / 258, on 28.77 um^2 against 27.17 (+6 %): Ron x area
  8292 against 7924 ohm um^2 at tt.
- **Inserted by pdngen**: `initialize_floorplan -additional_sites unitdbl` adds
  rows of the double-height site over the unit rows; pdngen then places one
  switch per unitdbl row (not per unit row) under each VPWR strap: no overlap,
  no PDN-0223. Either orientation fits (VGND, VIRTPWR, VGND reads the same
  mirrored). Its placement of a 6-site variant (2 x 4 fingers) failed under a
  1.6 um strap (PDN-0223 at x = 0 for every row), so only the 9-site one is in
  the library. `tapcell` runs after pdngen: pdngen checks only the lower row of a
  two-row switch for overlaps and put one on a tap of the upper row.
- Checked like every cell: DRC between a tap in each of its rows and in the
  double-height band of the abutment array (`flow/arrays.py`: each double-height
  cell left and right of every one-row cell, stacked in both rows, with one-row
  neighbours above and below), LVS, `thimble check` (rule `wells` reads the
  template row by row, every other row mirrored; `make tapkapwr-mutant` shows an
  unmirrored upper row fails), pin access, LEF with `SITE unitdbl`.

## Footer switches (`ftrsleep_1/2/4`) and the footer-row tap (`tapvgnd_1`)

- The header turned upside down: the kit's nominal nfet (sky130A has no hvt
  nfet), fingers of W = 0.87 um (the diffusion fits below the SLEEP_B contact
  row: licon.14 to the poly contact at y = 1.48), 2 / 4 / 8 fingers (4 / 6 / 9
  sites). Drains strap (li1 + met1) to the **bottom rail, VIRTGND**; sources go
  to a met2 **VGND** track (y = 0.765) across the cell; the top rail is VPWR,
  passed through. Control **SLEEP_B, active low**: SLEEP_B = 1 connects
  VIRTGND to VGND (nfet on), 0 cuts it (Liberty `switch_function : "!SLEEP_B"`,
  `pg_function : "VGND"`, `pg_type : internal_ground`).
- Body: VNB, the pwell, which is the p-substrate and so the true ground
  everywhere. A footer row therefore needs a tap whose P-tap goes to VGND and
  not to its bottom rail (VIRTGND): `tapvgnd_1`, the mirror of `tapkapwr_1`
  (P-tap to the met2 VGND track, N-tap to the VPWR top rail). With `tap_1` in
  a footer row the substrate would tie VIRTGND to VGND and bypass the footer;
  `make tapkapwr-mutant` shows that tap fails LVS.
- Measured (`reports/footers.md`, extracted R+C, tt/ss/ff): Ron 670 / 347 /
  177 ohm at tt (974 / 499 / 253 at ss), about 1.2 kohm um of nfet against the
  header's 5.0 kohm um of hvt pfet; at the headers' loads (50 / 100 / 200 uA)
  the IR drop is 1.9-2.0 % of VDD at tt and 3.1-3.3 % at ss; off leakage 4 /
  8 / 16 pA at tt; wake-up of 1 pF 2.7 / 1.4 / 0.73 ns. Ron x area at tt is
  4285 / 3329 / 2551 ohm um^2 against the headers' 10927 / 8304 / 7924.
- OpenROAD: `define_power_switch_cell` knows only a switchable power pin, and
  `set_voltage_domain -switched_power` refuses a GROUND net (PDN-0212), so
  pdngen cannot insert a footer. `read_upf` does take the footer as a UPF power
  switch (`create_power_switch` with VGND in and VIRTGND out,
  `map_power_switch -lib_cells thm_sc__ftrsleep_N -port_map ...`) and stores
  it in the database, but nothing in OpenROAD inserts switches from UPF, and a
  port map naming a pin the cell lacks aborts OpenROAD (ODB-0154, uncaught).
  `make pswitch-test` runs both. The block places its footers by script.

## Always-on buffer (`bufkapwr_1/2/4/8`)

- Two inverters on one n and one p strip, the column between them a shared
  source. nfet sources strap to VGND in li1; pfet sources go by mcon + via to a
  met2 bar across the cell at y = 2.48: the **KAPWR** pin (met2 only, as the
  checker's `always-on` rule asks). The li1/met1 top rail is drawn for row
  continuity and labelled VPWR, with nothing on it; `thimble check`'s
  always-on rule proves KAPWR never touches it.
- Stage 2's drains are joined in met1 (the li1 between the stages is taken by
  stage 1's output and stage 2's poly contact); X is a li1 strip on a track
  right of the diffusion, reached by that met1 on the contact row. In the x1
  the one X drain is the last column and its li1 pads run right to the X strip
  (as in buf_1), so the x1 is 4 sites like hs buf_1.
- Stages: x1 [1, 1], x2 [1, 2], x4 [1, 4], x8 [2, 8] fingers of the x1 stage
  (nfet 0.7, pfet 1.1 um). The x8 follows the lecture's tapered chain
  (*MOS Inverter Dynamic Behavior*, Cascade of N Inverters or Super-Buffer to Drive Large C_load): `make aopt` measures, on the
  Magic-extracted x1, Cd = 1.89 fF and Cg = 2.33 fF (Cd/Cg = 0.81), solves
  a (ln a - 1) = Cd/Cg for a_opt = 3.44 (lecture example: 4.35 at Cd = 2 Cg),
  and for the stated C_LOAD = 64 fF gets N + 1 = ln(C_LOAD/Cg)/ln(a_opt) = 2.68,
  i.e. two inverters (a buffer needs an even count), the last driving C_LOAD at
  the ratio a_opt: 7.98 -> 8 fingers, the first 2.32 -> 2. The x2 and x4 take
  one finger in front (4/a_opt = 1.16).
- Against the kit (first measured by a C-only bench at tt, 0.1 ns input slew,
  20 fF; `reports/ppa.md` now has them with R+C on the common bench): energy per transition equals hs `buf_N`
  within 2 % (x8: 5 % less); area equals hs at x1, x4 and x8 and is one site
  more at x2 (+20 %: the X strip right of the diffusion); delay is within 5 %
  of hs at x1 and x2 and 23 % / 29 % slower at x4 / x8, whose hs
  cells put more width into the first stage than a_opt asks at 20 fF (our x8
  is sized for 64 fF). hd `lpflow_clkbufkapwr_N` is 28-48 % smaller (hd row)
  and 25-46 % slower than ours.
