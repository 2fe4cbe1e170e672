// ldo_cal: power-up offset calibration and start-up sequencer of ductrim-ldo.
// Domain VDDAON (1.08-1.32 V), clk 2 MHz.
//   state | on cal ssh ssr stb | trim      | cal_done | leaves
//   IDLE  | 0  1   0   1   0   | 32        | 0        | EN high
//   WAIT  | 1  1   1   0   0   | 32        | 0        | 16 cycles of vok (synced) high
//   SAR   | 1  1   1   0   pls | MSB first | 0        | 6 bits x 6 cycles
//   PREP  | 1  1   0   1   0   | frozen    | 0        | 2 cycles
//   RUN   | 1  0   0   0   0   | frozen    | 1        | EN low, reset or vok low
// Every output is a flip-flop loaded from the next state, so no output can glitch
// on a decode, and each output is given in every state (R3).
`timescale 1ns / 1ps

module ldo_cal (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous assert, synchronous release
    input  logic       en,        // asynchronous to clk: synchronised
    input  logic       cmp,       // comparator latch, stable through the strobe cycle
    input  logic       vok,       // VIN good from the UVLO: asynchronous, synchronised
    output logic       on,        // bias on
    output logic       cal,       // OTA input on VREF, pass held off
    output logic       ssh,       // soft-start held at VIN (active high here)
    output logic       ssr,       // soft-start reset to 0
    output logic       stb,       // comparator strobe
    output logic [5:0] trim,      // trim DAC code, 32 = mid-scale
    output logic       cal_done   // calibration finished, regulator running
);

  // Reset synchroniser: rst_n clears both flops at once (asynchronous assert);
  // release reaches the logic two edges later, on a clock edge (no recovery race).
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_i_n = rst_sync[1];

  // Two-flop synchronisers for the two asynchronous levels (EN from the pin, vok
  // from the UVLO shifter). cmp has none: it is captured once, see cmp_q (R2).
  logic [1:0] en_sync, vok_sync;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      en_sync  <= 2'b00;
      vok_sync <= 2'b00;
    end else begin
      en_sync  <= {en_sync[0], en};
      vok_sync <= {vok_sync[0], vok};
    end
  wire en_s  = en_sync[1];
  wire vok_s = vok_sync[1];

  typedef enum logic [2:0] {
    IDLE = 3'd0,
    WAIT = 3'd1,
    SAR  = 3'd2,
    PREP = 3'd3,
    RUN  = 3'd4
  } state_t;

  // Soft-start state: one 2-bit register whose bits are ssh and ssr. Only these
  // three codes are ever loaded, so ssh and ssr are never high together (R3).
  typedef enum logic [1:0] {
    SS_FREE = 2'b00,  // RUN: the ramp runs on iss
    SS_RST  = 2'b01,  // IDLE, PREP: ss held at 0
    SS_HOLD = 2'b10   // WAIT, SAR: ss held at VIN so the ss input is off
  } ss_t;

  localparam logic [5:0] MID = 6'd32;  // mid-scale: the reset and trial-start code

  state_t     state, state_n;
  logic [3:0] cnt, cnt_n;        // WAIT: vok cycles; SAR: phase 0..5; PREP: 0..1
  logic [2:0] bitk, bitk_n;      // SAR: bit under trial
  logic [5:0] trim_n;
  logic       cmp_q;             // the one register that captures the comparator
  (* fsm_encoding = "none" *)    // keep {ssh, ssr} as the register bits: no recoding
  ss_t        ss_q;
  ss_t        ss_n;

  // SAR phases of one bit: set (trial bit 1), settle x3, strobe, decide.
  localparam logic [3:0] PH_STROBE = 4'd4;
  localparam logic [3:0] PH_DECIDE = 4'd5;

  // Next state. trim_n differs from trim only inside SAR and on the way into IDLE:
  // IDLE holds 32 because the reset loads 32 and every transition into IDLE
  // (EN low, vok low) reloads 32; WAIT keeps it; PREP and RUN keep the SAR result.
  always_comb begin
    state_n = state;
    cnt_n   = cnt;
    bitk_n  = bitk;
    trim_n  = trim;
    if (!en_s) begin
      state_n = IDLE;
    end else begin
      case (state)
        IDLE: begin
          state_n = WAIT;
        end
        WAIT: begin
          // vok low here restarts the count instead of leaving: the bias is on only
          // outside IDLE and the UVLO needs it, so WAIT is where vok is awaited.
          if (!vok_s) cnt_n = '0;
          else if (cnt == 4'd15) begin
            state_n = SAR;
            cnt_n   = '0;
            bitk_n  = 3'd5;
            trim_n  = MID;          // "set" of the MSB: 100000
          end else cnt_n = cnt + 4'd1;
        end
        SAR: begin
          if (!vok_s) state_n = IDLE;
          else if (cnt == PH_DECIDE) begin
            // Decide from the strobe's own capture. A larger code raises the OTA output, so
            // cmp = 1 (output above its diode-side node) means the code is too large: clear;
            // cmp = 0 means still too small: keep.
            trim_n[bitk] = ~cmp_q;
            cnt_n        = '0;
            if (bitk == 3'd0) state_n = PREP;
            else begin
              bitk_n           = bitk - 3'd1;
              trim_n[bitk - 1] = 1'b1;  // "set" of the next bit on the same edge
            end
          end else cnt_n = cnt + 4'd1;
        end
        PREP: begin
          if (!vok_s) state_n = IDLE;
          else if (cnt == 4'd1) state_n = RUN;
          else cnt_n = cnt + 4'd1;
        end
        RUN: begin
          if (!vok_s) state_n = IDLE;
        end
        default: state_n = IDLE;   // unused codes recover to IDLE
      endcase
    end
    if (state_n == IDLE) begin
      cnt_n  = '0;
      bitk_n = 3'd5;
      trim_n = MID;                 // return to IDLE reloads mid-scale
    end
  end

  always_comb begin
    case (state_n)
      WAIT, SAR:  ss_n = SS_HOLD;
      RUN:        ss_n = SS_FREE;
      default:    ss_n = SS_RST;    // IDLE, PREP
    endcase
  end

  // State and output registers. Reset values are the IDLE row of the table.
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      state    <= IDLE;
      cnt      <= '0;
      bitk     <= 3'd5;
      trim     <= MID;
      ss_q     <= SS_RST;
      on       <= 1'b0;
      cal      <= 1'b1;
      stb      <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      state    <= state_n;
      cnt      <= cnt_n;
      bitk     <= bitk_n;
      trim     <= trim_n;
      ss_q     <= ss_n;
      on       <= (state_n != IDLE);
      cal      <= (state_n != RUN);
      stb      <= (state_n == SAR) && (cnt_n == PH_STROBE);  // the strobe cycle only
      cal_done <= (state_n == RUN);
    end

  // cmp is sampled once, at the edge that ends the strobe cycle: the latch has had
  // the whole cycle to resolve, and the bit is decided on this strobe's result (R2).
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n)                               cmp_q <= 1'b0;
    else if (state == SAR && cnt == PH_STROBE) cmp_q <= cmp;

  assign ssh = ss_q[1];
  assign ssr = ss_q[0];

endmodule
