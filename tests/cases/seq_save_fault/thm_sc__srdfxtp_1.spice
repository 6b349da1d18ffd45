* thm_sc__srdfxtp_1: positive-edge D flip-flop with a balloon (shadow) latch
* for state retention. PLANTED FAULT (make seq-test): the balloon latch saves
* the master (m1, D while CLK is low) instead of the state (s2). The sequence
* test saves with D unchanged and passes; the SAVE width search must fail.
* Supplies: VPWR = switched rail (master, slave, clock, Q buffer);
*           KAPWR = always-on met2 track (balloon latch, SAVE/RESTORE control);
*           VPB = nwell (the always-on supply in switched rows), VNB = pwell.
* Nodes: ckb = !CLK; master m1 (= D), m2 (= !D); slave s1 (= !Q),
*        s2 (= Q); balloon b (= saved Q), bn; sn = !SAVE, rn = !RESTORE.
.subckt thm_sc__srdfxtp_1 CLK D RESTORE SAVE KAPWR VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESTORE:I SAVE:I Q:O
* clock inverter (VPWR); the true clock is CLK itself
XC1N ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1P ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master: input gate open while CLK is low
XT1N D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P D CLK m1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XI1N m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* master keeper (clocked inverter m2 -> m1, on while CLK is high)
XK1N m1 CLK mkn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1NA mkn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1P m1 ckb mkp VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XK1PA mkp m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave: transfer gate open while CLK is high
XT2N m2 CLK s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P m2 ckb s1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XI2N s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* slave keeper (s2 -> s1, on while CLK is low and RESTORE is low)
XK2N s1 ckb skn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2NR skn1 rn skn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2NA skn2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2P s1 CLK skp1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XK2PR skp1 RESTORE skp2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XK2PA skp2 s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* output buffer Q = !s1
XQN Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQP Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* retention control (KAPWR)
XS1N sn SAVE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1P sn SAVE KAPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XR1N rn RESTORE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1P rn RESTORE KAPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* balloon latch (KAPWR): save gate s2 -> b while SAVE is high
XT3N m1 SAVE b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3P m1 sn b VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XI3N bn b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P bn b KAPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XK3N b sn bkn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK3NA bkn bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK3P b SAVE bkp VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XK3PA bkp bn KAPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* restore gate bn -> s1 while RESTORE is high
XT4N bn RESTORE s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4P bn rn s1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
