`timescale 1ns/1ps
// botla.sv: real-number model of the BOTLA front end and its gain test (Icarus, iverilog -g2012).
//
// The tone is carried as its amplitude (V peak) at its frequency, not as a waveform. Each
// parameter is named as the datasheet names it; the defaults are the typical corner's (tt:
// process tt, 1.2 V, 27 C), rounded from the `model` bench's fit (scripts/model_bench.tcl,
// `signoff sim signoff/botla.toml model --corner tt`, 2026-12-23) on the design of commit
// 3a610d2: LNA, bias, injection switch and comparator extracted, the detector schematic, the
// balun model. Other corners override them with a parameter file written by that bench (-D/-P,
// never by editing this file). The parameters hold at the supply of the corner they were fitted
// at; vdd is only checked against 1.08 to 1.32 V.
//
// Receive chain (botla_rx: ctune, balun, LNA, bias), rx_en = 1:
//     G(f)  = GAIN_2G40_DB, GAIN_2G44_DB, GAIN_2G48_DB at 2.40, 2.44, 2.48 GHz, linear in dB
//             between them (held at the end values outside 2.40 to 2.48 GHz)
//     outp  =  ant 10^(G/20) / 2,  outn = -outp      (antiphase: |outp - outn| = ant 10^(G/20))
// rx_en = 0: outp = outn = 0 (no gain).
// The outputs are signed amplitudes: outn is the antiphase half as a negative number, so
// outp - outn is the differential amplitude and 20 log10((outp - outn) / ant) the gain in dB,
// the definition of the transistor bench rx_ac.
//
// Injection switch (botla_injsw): the amplitude A at the detector's input pair, differential:
//     sel_ref = 1:  A = ant                             (the antenna pin)
//     sel_inj = 1:  A = (outp - outn) / INJ_RATIO       (5:1 cap_cmim dividers)
//     neither:      A = 0                               (both paths open: the zero level)
// Detector (botla_det), det_en = 1 and rx_en = 1 (its bias current ibdet comes from the receive
// chain's bias block; with rx_en = 0 the detector is off whatever det_en says):
//     zero = 1:     target = V_ZERO                     (memory and SC stage reset)
//     zero = 0:     target = min(V_ZERO + K_DET A^2, VDET_MAX)
//     d vdet / dt = (target - vdet) / tau               (first order; off, target = 0: the clamp)
//     tau = TAU_DET (a reading's step); in the zero phase vdet rises from the off-state clamp
//     to the zero level after a dead time T_WAKE from det_en's rise (the bias and the SC stage
//     starting; vdet stays at 0), then with tau = TAU_ZERO
//     reading = vdet - V_ZERO = K_DET A^2 (square law) below the ceiling VDET_MAX
// Hold: hold = 0, vhold = vdet (the hold transmission gate tracks); hold = 1, vhold is held and
//     droops at HOLD_DROOP (V/s, positive = falls). When zero falls while hold = 1 the margin
//     capacitor kicks vhold up by V_MARGIN (the no-tone margin: with no tone the reference
//     reading stays under the held zero level + V_MARGIN and the presence check fails).
// Comparator (botla_comp): at each rising edge of cmp_clk (det_en = 1) it decides
//     cmp = (vdet - vhold + n > CMP_OFFSET),  n ~ N(0, CMP_NOISE) from a seeded generator,
//     and holds it until the next decision; det_en = 0 resets cmp to 0.
// Supply current of the whole IP (V = vdd):
//     rx_en = 0: I_OFF;  rx_en = 1: I_RX, plus I_TEST while det_en = 1.
// The analog state steps every STEP_NS (a few ns: the detector's time constant is tens of ns).
module botla #(
    parameter real GAIN_2G40_DB = 24.90,    // pin-to-output voltage gain at 2.40 GHz, dB
    parameter real GAIN_2G44_DB = 24.57,    // at 2.44 GHz, dB
    parameter real GAIN_2G48_DB = 23.55,    // at 2.48 GHz, dB
    parameter real INJ_RATIO    = 4.981,    // injection ratio: ant->det over (outp - outn)->det
    parameter real K_DET        = 177.4,    // detector conversion gain: reading = K A^2, 1/V
    parameter real V_ZERO       = 0.4888,   // detector zero level (vdet in the zero phase), V
    parameter real TAU_DET      = 53.0e-9,  // detector first-order time constant, s
    parameter real TAU_ZERO     = 33.8e-9,  // the same for the rise to the zero level, s
    parameter real T_WAKE       = 16.1e-9,  // dead time from det_en's rise to that rise, s
    parameter real VDET_MAX     = 1.200,    // ceiling of vdet (clipping), V
    parameter real V_MARGIN     = 9.33e-3,  // no-tone margin: vhold's kick when zero falls, V
    parameter real HOLD_DROOP   = -86.9,    // hold droop rate, V/s (positive = vhold falls)
    parameter real CMP_OFFSET   = 101e-6,   // comparator input offset (vdet - vhold), V
    parameter real CMP_NOISE    = 66e-6,    // comparator input noise, V rms (an estimate: kT/C of both inputs)
    parameter int  CMP_SEED     = 1,        // seed of the comparator noise
    parameter real I_RX         = 5.043e-3, // supply current, receive mode, A
    parameter real I_TEST       = 0.383e-3, // added supply current in test mode (det_en = 1), A
    parameter real I_OFF        = 1.15e-6,  // supply current with rx_en = 0, A
    parameter real STEP_NS      = 2.0       // time step of the analog state, ns
) (
    input  real  ant,        // tone amplitude at the antenna pin, V peak, at frequency f_hz (0 = no tone)
    input  real  f_hz,       // the tone's frequency
    output real  outp,       // tone amplitude at outp, V peak (outn the same, in antiphase)
    output real  outn,
    input  logic rx_en,
    input  logic det_en, zero, sel_ref, sel_inj, hold, cmp_clk,
    output logic cmp,        // comparator output: 1 when vdet > vhold at the last evaluation
    input  real  vdd         // supply, V (1.08 to 1.32)
);
    real vdet  = 0.0;        // detector output, V
    real vhold = 0.0;        // held reference, V
    real idd   = 0.0;        // supply current of the whole IP, A
    real gain_db = 0.0;      // receive gain at f_hz, dB (0 V/V when rx_en = 0)
    real a_det = 0.0;        // tone amplitude at the detector's input pair, V peak
    real target = 0.0;       // the level vdet settles to, V
    integer noise_state = CMP_SEED;
    realtime t_en = 0.0;     // time of det_en's last rise, ns

    always @(posedge det_en) t_en = $realtime;

    // gain in dB at f, linear between the three fitted frequencies, held outside
    function automatic real gain_at(input real f);
        if (f <= 2.40e9)      gain_at = GAIN_2G40_DB;
        else if (f <= 2.44e9) gain_at = GAIN_2G40_DB + (GAIN_2G44_DB - GAIN_2G40_DB) * (f - 2.40e9) / 0.04e9;
        else if (f <= 2.48e9) gain_at = GAIN_2G44_DB + (GAIN_2G48_DB - GAIN_2G44_DB) * (f - 2.44e9) / 0.04e9;
        else                  gain_at = GAIN_2G48_DB;
    endfunction

    // a standard normal draw: Box-Muller on two uniforms of a seeded generator
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(noise_state)) % 1000000 + 0.5) / 1000000.0;
        u2 = ($unsigned($random(noise_state)) % 1000000 + 0.5) / 1000000.0;
        normal = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // receive chain
    always @(ant or f_hz or rx_en) begin
        gain_db = gain_at(f_hz);
        if (rx_en === 1'b1) begin
            outp = 0.5 * ant * 10.0 ** (gain_db / 20.0);
            outn = -outp;
        end else begin
            outp = 0.0;
            outn = 0.0;
        end
    end

    // detector, hold and supply current, stepped every STEP_NS
    always begin
        #(STEP_NS);
        if (sel_ref === 1'b1)      a_det = ant;
        else if (sel_inj === 1'b1) a_det = (outp - outn) / INJ_RATIO;
        else                       a_det = 0.0;
        if (det_en !== 1'b1 || rx_en !== 1'b1) target = 0.0;
        else if ($realtime - t_en < T_WAKE * 1.0e9) target = 0.0;
        else if (zero === 1'b1)    target = V_ZERO;
        else                       target = V_ZERO + K_DET * a_det * a_det;
        if (target > VDET_MAX) target = VDET_MAX;
        vdet = target + (vdet - target) * $exp(-STEP_NS * 1.0e-9 / (zero === 1'b1 ? TAU_ZERO : TAU_DET));
        if (hold === 1'b1) vhold = vhold - HOLD_DROOP * STEP_NS * 1.0e-9;
        else               vhold = vdet;
        if (rx_en !== 1'b1)        idd = I_OFF;
        else if (det_en === 1'b1)  idd = I_RX + I_TEST;
        else                       idd = I_RX;
    end

    // the no-tone margin: zero's fall with hold = 1 kicks the held zero level up
    always @(negedge zero) begin
        if (hold === 1'b1 && det_en === 1'b1) vhold = vhold + V_MARGIN;
    end

    // comparator: decides at cmp_clk's rise, holds until the next; off (0) while det_en = 0
    initial cmp = 1'b0;
    always @(posedge cmp_clk) begin
        if (det_en === 1'b1)
            cmp <= (vdet - vhold + CMP_NOISE * normal() > CMP_OFFSET);
    end
    always @(det_en) begin
        if (det_en !== 1'b1) cmp <= 1'b0;
    end

    // the supply is specified from 1.08 to 1.32 V; the parameters hold at the corner's supply
    initial begin
        #1;
        if (vdd < 1.07 || vdd > 1.33)
            $display("botla model: vdd = %0.3f V is outside 1.08 to 1.32 V", vdd);
    end
endmodule

// botla_top: the model with the sequencer (rtl/botla_seq.sv, unchanged).
module botla_top #(
    parameter real GAIN_2G40_DB = 24.90,
    parameter real GAIN_2G44_DB = 24.57,
    parameter real GAIN_2G48_DB = 23.55,
    parameter real INJ_RATIO    = 4.981,
    parameter real K_DET        = 177.4,
    parameter real V_ZERO       = 0.4888,
    parameter real TAU_DET      = 53.0e-9,
    parameter real TAU_ZERO     = 33.8e-9,
    parameter real T_WAKE       = 16.1e-9,
    parameter real VDET_MAX     = 1.200,
    parameter real V_MARGIN     = 9.33e-3,
    parameter real HOLD_DROOP   = -86.9,
    parameter real CMP_OFFSET   = 101e-6,
    parameter real CMP_NOISE    = 66e-6,
    parameter int  CMP_SEED     = 1,
    parameter real I_RX         = 5.043e-3,
    parameter real I_TEST       = 0.383e-3,
    parameter real I_OFF        = 1.15e-6,
    parameter real STEP_NS      = 2.0
) (
    input  real  ant, f_hz, vdd,
    output real  outp, outn,
    input  logic rx_en, clk, rst_n, start,
    output logic done, pass
);
    logic det_en, zero, sel_ref, sel_inj, hold, cmp_clk, cmp;

    botla #(
        .GAIN_2G40_DB(GAIN_2G40_DB), .GAIN_2G44_DB(GAIN_2G44_DB), .GAIN_2G48_DB(GAIN_2G48_DB),
        .INJ_RATIO(INJ_RATIO), .K_DET(K_DET), .V_ZERO(V_ZERO), .TAU_DET(TAU_DET),
        .TAU_ZERO(TAU_ZERO), .T_WAKE(T_WAKE), .VDET_MAX(VDET_MAX), .V_MARGIN(V_MARGIN), .HOLD_DROOP(HOLD_DROOP),
        .CMP_OFFSET(CMP_OFFSET), .CMP_NOISE(CMP_NOISE), .CMP_SEED(CMP_SEED),
        .I_RX(I_RX), .I_TEST(I_TEST), .I_OFF(I_OFF), .STEP_NS(STEP_NS)
    ) u_ana (
        .ant(ant), .f_hz(f_hz), .outp(outp), .outn(outn), .rx_en(rx_en),
        .det_en(det_en), .zero(zero), .sel_ref(sel_ref), .sel_inj(sel_inj), .hold(hold),
        .cmp_clk(cmp_clk), .cmp(cmp), .vdd(vdd)
    );

    botla_seq u_seq (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .det_en(det_en), .zero(zero), .sel_ref(sel_ref), .sel_inj(sel_inj), .hold(hold),
        .cmp_clk(cmp_clk), .done(done), .pass(pass)
    );
endmodule
