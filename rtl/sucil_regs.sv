`timescale 1ps/1ps
// sucil_regs: register block of SUCIL's logic, on the reference clock (the register port's
// clock). Addresses and fields (reset values in brackets); the logic's design notes
// ("SUCIL logic", section "Registers") hold the same map.
//
//  0x0 CTRL     rw  [0] hold: stay in preset [0]   [1] trim_dis: no background trim [0]
//                   [2] ovr_band [0] [3] ovr_sel [0] [4] ovr_dcdl [0] [5] ovr_icp [0]:
//                       use the code of OVR / SELOVR instead of searching for it
//                   [15] restart: writing 1 restarts calibration (reads 0)
//  0x1 NDIV     rw  [3:0] N, 8..12 [12]; a write of 8..12 restarts calibration (R7); a write of
//                   any other value is refused (N kept, STATUS.bad_write set)
//  0x2 OVR      rw  [3:0] band [8]  [5:4] icp [1]  [12:8] dcdl [16]
//  0x3 SELOVR   rw  [4:0] sel [0] (24..31 stored as 23)
//                   [13:8] snap_lag [24]: phsnap's lag behind the sampler, in units of
//                   Tref/1536 = 2.604 ps (24 = 62.5 ps). The lag is the phase buffer's delay
//                   and the sampler's aperture: 39 / 52 / 67 ps at ff / tt / ss in the model
//                   bench's files. No value serves every corner; where it misses, the DCDL
//                   search's nudges follow the lag (the logic's notes). 24 lies toward the
//                   slow corner, where the cold start has the least time to spare
//  0x4 ACQ      rw  [11:0] reference cycles of frequency acquisition before the check [96]
//                   (the check itself then waits until the phase has come to rest)
//  0x5 SETTLE   rw  [11:0] reference cycles the loop settles after a selection move of two
//                   positions or more [96]; half of it after one, an eighth after none
//  0x6 GAINT01  rw  [7:0] T0 [22] [15:8] T1 [27]   pump-current thresholds (R15), see ctrl;
//                   reset values: between the gain counts of the corners at N = 12, each
//                   corner's code the one that holds 4 to 6 MHz, a count's room either side
//                   (design notes of the loop, "The rule for the logic")
//  0x7 GAINT2   rw  [7:0] T2 [40]  [13:8] band_tol [12]: how far, in 1/64 of the target
//                   count, the end bands may miss it and still count as bracketing (the
//                   oscillator's band plan: the end bands miss by up to 15.4 %, plus a count)
//  0x8 STATUS   ro  [4:0] state [5] locked [6] cal_fail [7] loss_seen [8] trip_seen
//                   [10:9] order attempts [13:11] fail cause [14] recovering [15] bad_write
//  0x9 CODES    ro  [3:0] band [8:4] sel [13:9] dcdl [15:14] icp
//  0xA COUNTS   ro  [8:0] count of the chosen band at the band-search point [15:9] gain G
//                   (count at pre_sel 1 against pre_sel 0, saturated at 127)
//  0xB EVENTS   ro  [7:0] losses and trips seen in lock [15:8] recoveries completed
//  0xC LOCKTIME ro  [15:0] reference cycles from the last restart to lock (saturates)
//  0xD INFO     ro  [3:0] N in use [4] crossing polarity (1: falling) [10:5] p2 at lock
//                   [12:11] selection nudges of the DCDL search
//                   [13] trim_end: the background trim asked to move past an end of the DCDL
//                   range (the crossing has drifted beyond it: calibrate again)
//  others read 0. loss_seen, trip_seen, bad_write and EVENTS clear at a restart.
module sucil_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  // configuration
  output logic        hold,
  output logic        trim_dis,
  output logic        ovr_band,
  output logic        ovr_sel,
  output logic        ovr_dcdl,
  output logic        ovr_icp,
  output logic [3:0]  ndiv,
  output logic [3:0]  band_ovr,
  output logic [1:0]  icp_ovr,
  output logic [4:0]  dcdl_ovr,
  output logic [4:0]  sel_ovr,
  output logic [5:0]  snap_lag,
  output logic [11:0] acq_cyc,
  output logic [11:0] settle_cyc,
  output logic [7:0]  gain_t0,
  output logic [7:0]  gain_t1,
  output logic [7:0]  gain_t2,
  output logic [5:0]  band_tol,
  output logic        restart,     // one cycle
  output logic        bad_write,
  // read-only words from the sequencer
  input  logic [15:0] ro_status,   // bit 15 is filled here
  input  logic [15:0] ro_codes,
  input  logic [15:0] ro_counts,
  input  logic [15:0] ro_events,
  input  logic [15:0] ro_locktime,
  input  logic [15:0] ro_info
);
  logic ndiv_ok;
  assign ndiv_ok = (wdata[3:0] >= 4'd8) && (wdata[3:0] <= 4'd12);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold       <= 1'b0;
      trim_dis   <= 1'b0;
      ovr_band   <= 1'b0;
      ovr_sel    <= 1'b0;
      ovr_dcdl   <= 1'b0;
      ovr_icp    <= 1'b0;
      ndiv       <= 4'd12;
      band_ovr   <= 4'd8;
      icp_ovr    <= 2'd1;
      dcdl_ovr   <= 5'd16;
      sel_ovr    <= 5'd0;
      snap_lag   <= 6'd24;
      acq_cyc    <= 12'd96;
      settle_cyc <= 12'd96;
      gain_t0    <= 8'd22;     // 12 G < 22 N: code 3 (gain read under 0.682 GHz/V per N)
      gain_t1    <= 8'd27;     // 12 G < 27 N: code 2 (under 0.837 GHz/V per N)
      gain_t2    <= 8'd40;     // 12 G < 40 N: code 1 (under 1.240 GHz/V per N); else code 0
      band_tol   <= 6'd12;     // 18.75 %: an end band 15.4 % off plus a count (0.5 to 0.8 %)
      restart    <= 1'b0;
      bad_write  <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (restart) bad_write <= 1'b0;
      if (we) begin
        case (addr)
          4'h0: begin
            hold     <= wdata[0];
            trim_dis <= wdata[1];
            ovr_band <= wdata[2];
            ovr_sel  <= wdata[3];
            ovr_dcdl <= wdata[4];
            ovr_icp  <= wdata[5];
            if (wdata[15]) restart <= 1'b1;
          end
          4'h1: begin
            if (ndiv_ok) begin
              ndiv    <= wdata[3:0];
              restart <= 1'b1;
            end else begin
              bad_write <= 1'b1;
            end
          end
          4'h2: begin
            band_ovr <= wdata[3:0];
            icp_ovr  <= wdata[5:4];
            dcdl_ovr <= wdata[12:8];
          end
          4'h3: begin
            sel_ovr  <= (wdata[4:0] > 5'd23) ? 5'd23 : wdata[4:0];
            snap_lag <= wdata[13:8];
          end
          4'h4: acq_cyc    <= wdata[11:0];
          4'h5: settle_cyc <= wdata[11:0];
          4'h6: begin
            gain_t0 <= wdata[7:0];
            gain_t1 <= wdata[15:8];
          end
          4'h7: begin
            gain_t2  <= wdata[7:0];
            band_tol <= wdata[13:8];
          end
          default: ;
        endcase
      end
    end

  always_comb begin
    case (addr)
      4'h0: rdata = {10'd0, ovr_icp, ovr_dcdl, ovr_sel, ovr_band, trim_dis, hold};
      4'h1: rdata = {12'd0, ndiv};
      4'h2: rdata = {3'd0, dcdl_ovr, 2'd0, icp_ovr, band_ovr};
      4'h3: rdata = {2'd0, snap_lag, 3'd0, sel_ovr};
      4'h4: rdata = {4'd0, acq_cyc};
      4'h5: rdata = {4'd0, settle_cyc};
      4'h6: rdata = {gain_t1, gain_t0};
      4'h7: rdata = {2'd0, band_tol, gain_t2};
      4'h8: rdata = {bad_write, ro_status[14:0]};
      4'h9: rdata = ro_codes;
      4'hA: rdata = ro_counts;
      4'hB: rdata = ro_events;
      4'hC: rdata = ro_locktime;
      4'hD: rdata = ro_info;
      default: rdata = 16'd0;
    endcase
  end
endmodule
