// thm_sc__srdfxtp_1: positive-edge D flip-flop with a balloon (shadow) latch
// that keeps the state while the switched supply VPWR is off.
// Supplies: VPWR switched (master, slave, clock, Q driver); KAPWR always-on
// (balloon latch, SAVE/RESTORE control); VPB nwell = always-on supply.
//
// Retention protocol (what `thimble retention` simulates):
//   1. SAVE:     VPWR on, CLK low. Pulse SAVE high (2 ns at ss_100C_1v60):
//                the balloon latch copies Q. SAVE back low.
//   2. OFF:      VPWR may go to 0 V and stay off for any time; KAPWR and VPB
//                stay on (>= the minimum retention level in the README).
//                SAVE and RESTORE are held low by always-on logic; CLK and D
//                are don't-care (0 from isolation).
//   3. POWER UP: VPWR back on. Q is unknown until RESTORE (clocking is allowed
//                and does not disturb the balloon latch).
//   4. RESTORE:  CLK low. Pulse RESTORE high (2 ns): Q takes the saved value.
//                RESTORE back low before the next rising CLK edge.
//   SAVE and RESTORE are never high together and both are low in normal use;
//   CLK must be low while either is high.
`timescale 1ns / 1ps
`celldefine
module thm_sc__srdfxtp_1 (
`ifdef USE_POWER_PINS
    inout KAPWR, inout VPWR, inout VGND, inout VPB, inout VNB,
`endif
    input  CLK,
    input  D,
    input  SAVE,
    input  RESTORE,
    output reg Q
);
  reg balloon;
  always @(posedge CLK) Q <= D;
  // balloon latch: transparent to Q while SAVE is high, holds otherwise
  always @(*) if (SAVE) balloon = Q;
  // restore: Q follows the balloon latch while RESTORE is high
  always @(*) if (RESTORE) Q = balloon;
`ifdef USE_POWER_PINS
  // the switched domain loses its state; the balloon latch only with KAPWR
  always @(negedge VPWR) Q = 1'bx;
  always @(negedge KAPWR) balloon = 1'bx;
`endif
`ifndef SYNTHESIS
  always @(posedge SAVE or posedge RESTORE)
    if (CLK !== 1'b0 || (SAVE && RESTORE)) $display("%t %m: retention protocol violated (CLK high or SAVE with RESTORE)", $time);
`endif
endmodule
`endcelldefine
