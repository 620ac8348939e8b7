// ----------------------------------------------------------------------------
// frisk.va  Behavioural model of the FRISK upconverter
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// first-order low-pass of input onto an internal node
`define LOWPASS(node, input, tau) \
    I(node) <+ V(node) - (input); \
    I(node) <+ (tau)*ddt(V(node));

module frisk(IFI, IFQ, LOIP, LOIN, LOQP, LOQN, GTRIM3, GTRIM2, GTRIM1, GTRIM0,
             PTRIM3, PTRIM2, PTRIM1, PTRIM0, IBIAS, OUTP, OUTN, VDD, VSS);

inout IFI, IFQ, LOIP, LOIN, LOQP, LOQN, GTRIM3, GTRIM2, GTRIM1, GTRIM0,
      PTRIM3, PTRIM2, PTRIM1, PTRIM0, IBIAS, OUTP, OUTN, VDD, VSS;
electrical IFI, IFQ, LOIP, LOIN, LOQP, LOQN, GTRIM3, GTRIM2, GTRIM1, GTRIM0,
           PTRIM3, PTRIM2, PTRIM1, PTRIM0, IBIAS, OUTP, OUTN, VDD, VSS;

// IF sections
electrical dc_i, band_i, delay_i;
electrical dc_q, band_q, delay_q;

// LO sections
electrical lo_first_i, lo_second_i, lo_third_i, lo_fourth_i, lo_trim_i, lo_delay_i;
electrical lo_first_q, lo_second_q, lo_third_q, lo_fourth_q, lo_trim_q, lo_delay_q;

// sum and limiter
electrical summed_first, summed, limiter_input, limited;

// ============================================================================
// Parameters
// ============================================================================

// ports
parameter real rin     = 50       from (0:inf);  // IF input resistance (ohm)
parameter real cin     = 100e-15;                // IF input capacitance (F)
parameter real clo     = 50e-15;                 // LO pin capacitance (F)
parameter real rbias   = 8e3      from (0:inf);  // IBIAS resistance (ohm)
parameter real idd     = 53e-3;                  // supply current (A)
parameter real rtrim   = 1e9      from (0:inf);  // trim pin resistance (ohm)
parameter real vsoft   = 50e-3    from (0:inf);  // trim threshold width (V)

// IF paths
parameter real tau_h   = 0.8e-9;                 // coupling high-pass (s)
parameter real tau_p_i = 30e-12;                 // I pole (s)
parameter real tau_p_q = 30e-12;                 // Q pole (s)
parameter real tau_a_i = 20e-12;                 // I all-pass (s)
parameter real tau_a_q = 20e-12;                 // Q all-pass (s)
parameter real gain_i  = 1;                      // I gain (V/V)
parameter real gain_q  = 1;                      // Q gain (V/V)
parameter real kdrive  = 0;                      // IF drive compression, cubic (1/V^2)
parameter real adrive  = 0.1      from (0:inf);  // IF pin amplitude at -10 dBm (V)

// gain trim on I, shunt conductance of each bit over the rest of the node's
parameter real wg0     = 0.0205;                 // gain bit 0 (1)
parameter real wg1     = 0.041;                  // gain bit 1 (1)
parameter real wg2     = 0.082;                  // gain bit 2 (1)
parameter real wg3     = 0.164;                  // gain bit 3 (1)
parameter real gexp    = 1;                      // large-signal dB per small-signal dB (1)
parameter real gcurve  = 0;                      // its change per small-signal dB (1/dB)
parameter real xg0     = 0;                      // I delay of gain bit 0 (s)
parameter real xg1     = 0;                      // I delay of gain bit 1 (s)
parameter real xg2     = 0;                      // I delay of gain bit 2 (s)
parameter real xg3     = 0;                      // I delay of gain bit 3 (s)

// LO paths
parameter real vlo     = 50e-3    from (0:inf);  // LO limiter width (V)
parameter real tau_lo  = 20e-12;                 // LO poles, four per path (s)
parameter real tau_l_i = 6e-12;                  // I LO all-pass (s)
parameter real tau_l_q = 6e-12;                  // Q LO all-pass (s)
parameter real tau_t   = 6e-12;                  // phase trim all-pass at code 0 (s)
parameter real theta_q = 0;                      // Q LO advance (degree)

// phase trim on Q LO
parameter real wp0     = 0.128e-12;              // phase bit 0 (s)
parameter real wp1     = 0.256e-12;              // phase bit 1 (s)
parameter real wp2     = 0.512e-12;              // phase bit 2 (s)
parameter real wp3     = 1.024e-12;              // phase bit 3 (s)
parameter real xp0     = 0;                      // Q gain of phase bit 0 (dB)
parameter real xp1     = 0;                      // Q gain of phase bit 1 (dB)
parameter real xp2     = 0;                      // Q gain of phase bit 2 (dB)
parameter real xp3     = 0;                      // Q gain of phase bit 3 (dB)

// quads, mixer and sum
parameter real vsw     = 50e-3    from (0:inf);  // quad switching width on the filtered LO (1)
parameter real gmix    = 1;                      // conversion gain (1/V)
parameter real leak_i  = 0;                      // I LO feedthrough (V)
parameter real leak_q  = 0;                      // Q LO feedthrough (V)
parameter real tau_s   = 11e-12;                 // sum pole (s)
parameter real tau_s2  = 11e-12;                 // second sum pole (s)

// limiter and followers
parameter real tau_li  = 6e-12;                  // limiter input pole (s)
parameter real vlim    = 5e-3     from (0:inf);  // limiter width (V)
parameter real tau_o   = 4.3e-12;                // limiter output pole (s)
parameter real rout    = 50       from (0:inf);  // follower resistance (ohm)
parameter real vdrop   = 0.87;                   // high level below VDD (V)
parameter real vse     = 0.37;                   // single-ended swing (V)

// ============================================================================
// Behaviour
// ============================================================================

analog function real level;
    input pin, supply, width;
    real pin, supply, width;
    level = 0.5*(1 + tanh((pin - supply/2)/width));
endfunction

real supply;
real bg3, bg2, bg1, bg0, bp3, bp2, bp1, bp0, dg3, dg2, dg1, dg0, dp3, dp2, dp1, dp0;
real u_i, u_q, high_i, high_q, tau_i, tau_q, loss_i, if_i, if_q;
real w_i, w_q, tau_trim_i, tau_trim_q, trim_i, trim_q, lo_i, lo_q, lo_q_advanced, sw_i, sw_q, theta;
real mix, drive_norm, drive_i, drive_q;

analog begin
    supply = V(VDD, VSS);

    // port loads
    I(IFI, VSS)    <+ V(IFI, VSS)/rin + cin*ddt(V(IFI, VSS));
    I(IFQ, VSS)    <+ V(IFQ, VSS)/rin + cin*ddt(V(IFQ, VSS));
    I(LOIP, VSS)   <+ clo*ddt(V(LOIP, VSS));
    I(LOIN, VSS)   <+ clo*ddt(V(LOIN, VSS));
    I(LOQP, VSS)   <+ clo*ddt(V(LOQP, VSS));
    I(LOQN, VSS)   <+ clo*ddt(V(LOQN, VSS));
    I(IBIAS, VSS)  <+ V(IBIAS, VSS)/rbias;
    I(VDD, VSS)    <+ idd;
    I(GTRIM3, VSS) <+ V(GTRIM3, VSS)/rtrim;
    I(GTRIM2, VSS) <+ V(GTRIM2, VSS)/rtrim;
    I(GTRIM1, VSS) <+ V(GTRIM1, VSS)/rtrim;
    I(GTRIM0, VSS) <+ V(GTRIM0, VSS)/rtrim;
    I(PTRIM3, VSS) <+ V(PTRIM3, VSS)/rtrim;
    I(PTRIM2, VSS) <+ V(PTRIM2, VSS)/rtrim;
    I(PTRIM1, VSS) <+ V(PTRIM1, VSS)/rtrim;
    I(PTRIM0, VSS) <+ V(PTRIM0, VSS)/rtrim;

    // trim bits, and against code 8
    bg3 = level(V(GTRIM3, VSS), supply, vsoft);
    bg2 = level(V(GTRIM2, VSS), supply, vsoft);
    bg1 = level(V(GTRIM1, VSS), supply, vsoft);
    bg0 = level(V(GTRIM0, VSS), supply, vsoft);
    bp3 = level(V(PTRIM3, VSS), supply, vsoft);
    bp2 = level(V(PTRIM2, VSS), supply, vsoft);
    bp1 = level(V(PTRIM1, VSS), supply, vsoft);
    bp0 = level(V(PTRIM0, VSS), supply, vsoft);
    dg3 = bg3 - 1;
    dg2 = bg2;
    dg1 = bg1;
    dg0 = bg0;
    dp3 = bp3 - 1;
    dp2 = bp2;
    dp1 = bp1;
    dp0 = bp0;

    // IF drive compression, unity gain at the rated drive
    drive_norm = 1 - 0.75*kdrive*adrive*adrive;

    // IF I path
    u_i = V(IFI, VSS);
    `LOWPASS(dc_i, u_i, tau_h)
    high_i = u_i - V(dc_i);
    drive_i = high_i*(1 - kdrive*high_i*high_i)/drive_norm;
    `LOWPASS(band_i, drive_i, tau_p_i)
    tau_i = tau_a_i + xg3*dg3 + xg2*dg2 + xg1*dg1 + xg0*dg0;
    `LOWPASS(delay_i, V(band_i), tau_i)
    // The shunt units set a small-signal loss, which the amplifier compresses at full drive.
    loss_i = 20*log((1 + wg3)/(1 + wg3*bg3 + wg2*bg2 + wg1*bg1 + wg0*bg0));
    if_i = gain_i*pow(10, (gexp*loss_i + gcurve*loss_i*loss_i)/20)
           *(2*V(delay_i) - V(band_i));

    // IF Q path
    u_q = V(IFQ, VSS);
    `LOWPASS(dc_q, u_q, tau_h)
    high_q = u_q - V(dc_q);
    drive_q = high_q*(1 - kdrive*high_q*high_q)/drive_norm;
    `LOWPASS(band_q, drive_q, tau_p_q)
    tau_q = tau_a_q;
    `LOWPASS(delay_q, V(band_q), tau_q)
    if_q = gain_q*pow(10, (xp3*dp3 + xp2*dp2 + xp1*dp1 + xp0*dp0)/20)
           *(2*V(delay_q) - V(band_q));

    // LO I path
    // Four poles leave the trim node nearly sinusoidal, as the follower bases are, so the
    // all-passes move where the quads switch as a delay would.
    w_i = tanh(V(LOIP, LOIN)/vlo);
    `LOWPASS(lo_first_i, w_i, tau_lo)
    `LOWPASS(lo_second_i, V(lo_first_i), tau_lo)
    `LOWPASS(lo_third_i, V(lo_second_i), tau_lo)
    `LOWPASS(lo_fourth_i, V(lo_third_i), tau_lo)
    tau_trim_i = tau_t + wp3;
    `LOWPASS(lo_trim_i, V(lo_fourth_i), tau_trim_i)
    trim_i = 2*V(lo_trim_i) - V(lo_fourth_i);
    `LOWPASS(lo_delay_i, trim_i, tau_l_i)
    lo_i = 2*V(lo_delay_i) - trim_i;

    // LO Q path
    w_q = tanh(V(LOQP, LOQN)/vlo);
    `LOWPASS(lo_first_q, w_q, tau_lo)
    `LOWPASS(lo_second_q, V(lo_first_q), tau_lo)
    `LOWPASS(lo_third_q, V(lo_second_q), tau_lo)
    `LOWPASS(lo_fourth_q, V(lo_third_q), tau_lo)
    tau_trim_q = tau_t + wp3*bp3 + wp2*bp2 + wp1*bp1 + wp0*bp0;
    `LOWPASS(lo_trim_q, V(lo_fourth_q), tau_trim_q)
    trim_q = 2*V(lo_trim_q) - V(lo_fourth_q);
    `LOWPASS(lo_delay_q, trim_q, tau_l_q)
    lo_q = 2*V(lo_delay_q) - trim_q;

    // Q LO advance
    // Q lags I by 90 degrees, so adding sin(theta) of I turns Q by theta at any LO
    // frequency.
    theta = theta_q*`M_PI/180;
    lo_q_advanced = cos(theta)*lo_q + sin(theta)*lo_i;

    // quads
    // Each quad switches where its nearly sinusoidal LO crosses zero, so a delay or an
    // advance of the LO moves every harmonic of the switching by its own multiple of it.
    sw_i = tanh(lo_i/vsw);
    sw_q = tanh(lo_q_advanced/vsw);

    // mixer and sum, two poles between the quads and the limiter input
    mix = gmix*(if_i*sw_i + if_q*sw_q) + leak_i*lo_i + leak_q*lo_q;
    `LOWPASS(summed_first, mix, tau_s)
    `LOWPASS(summed, V(summed_first), tau_s2)

    // limiter
    `LOWPASS(limiter_input, V(summed), tau_li)
    `LOWPASS(limited, tanh(V(limiter_input)/vlim), tau_o)

    // emitter followers
    I(OUTP, VSS) <+ (V(OUTP, VSS) - (supply - vdrop - 0.5*vse*(1 - V(limited))))/rout;
    I(OUTN, VSS) <+ (V(OUTN, VSS) - (supply - vdrop - 0.5*vse*(1 + V(limited))))/rout;
end

endmodule
