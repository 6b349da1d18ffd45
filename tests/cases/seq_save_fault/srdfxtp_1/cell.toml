# Retention flip-flop: balloon latch on the always-on met2 KAPWR track.
kind = "flop"
retention_cell = "thm_sc__srdfxtp_1"
retention_pin = "KAPWR"
# Nearest kit cell (make ppa): hs has no retention flop; its plain D flop.
kit = ["sky130_fd_sc_hs__dfxtp_1"]

[layout]
# Retention flop layout (cells/srdfxtp_1): n stacks from yn, p stacks down from yp;
# wn/wp the latch devices, wnq/wpq the Q driver; poly pads of n-only gates at
# yng, p-only gates at ypg, through gates at ythru; KAPWR met2 track at ysup;
# kap_block = met1 tracks the KAPWR via pads close.
sites = 32
wn = 0.42
wp = 0.64
wnq = 0.65
wpq = 1.0
yng = 1.04
ypg = 2.06
ythru = 1.48
kap_block = [6, 7]
ylink = 1.55            # poly bar joining crossed transmission-gate / keeper gates
route_rows = [1, 2, 3, 4, 6, 7]   # met1 rows for internal nets; row 5 is left to the pins (access)
npc_dl_space = 0.09     # licon.4: npc to diffusion licons (D:452)
