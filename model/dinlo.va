// =============================================================================
// dinlo.va                  Dinlo regulator behavioural model
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module dinlo_va(VIN, VSS, VOUT, VSENSE, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);

inout VIN, VSS, VOUT, VSENSE, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
electrical VIN, VSS, VOUT, VSENSE, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
electrical vctrl, vg, gb, x, y, z, q, pd, ibn;

// -----------------------------------------------------------------------------
// Device law
// -----------------------------------------------------------------------------

// The device laws are written source-referred, with V_GS and V_DS taken
// positive for both polarities. Every device sits with its bulk at its source
// except M2, whose fit was taken with its source at the resting X.

analog function real softplus;
    input u;
    real u;
    begin
        softplus = max(u, 0.0) + ln(1.0 + exp(-abs(u)));
    end
endfunction

analog function real mos;
    input vgs, vds, k, vt, s, n, lam, theta, sigma;
    real vgs, vds, k, vt, s, n, lam, theta, sigma;
    real vte, forward, reverse;
    begin
        vte = vt - sigma*vds;
        forward = softplus((vgs - vte)/(2.0*s));
        reverse = softplus((vgs - vte - n*vds)/(2.0*s));
        mos = k*(forward*forward - reverse*reverse)*(1.0 + lam*abs(vds))
              /(1.0 + theta*2.0*s*forward);
    end
endfunction

analog function real mirror;
    input v, i0, lam, knee;
    real v, i0, lam, knee;
    begin
        mirror = i0*(1.0 + lam*v)*tanh(v/knee);
    end
endfunction

// -----------------------------------------------------------------------------
// Parameters
// -----------------------------------------------------------------------------

// device law: k (A), vt (V), s (V), n (1), lam (1/V), theta (1/V), sigma (1)
parameter real pass_k      = 0.000108618;  // A     device run, pass device MP
parameter real pass_vt     = 0.575569;     // V     device run
parameter real pass_s      = 0.0357921;    // V     device run
parameter real pass_n      = 1.42765;      // 1     device run
parameter real pass_lam    = 0.0384915;    // 1/V   device run
parameter real pass_theta  = 1.13352e-18;  // 1/V   device run
parameter real pass_sigma  = 0.00472963;   // 1     device run

parameter real mz_k        = 4.30497e-07;  // A     device run, M_Z
parameter real mz_vt       = 0.583684;     // V     device run
parameter real mz_s        = 0.036594;     // V     device run
parameter real mz_n        = 1.44534;      // 1     device run
parameter real mz_lam      = 0.0418882;    // 1/V   device run
parameter real mz_theta    = 1.25594e-16;  // 1/V   device run
parameter real mz_sigma    = 0.00292133;   // 1     device run

parameter real m1_k        = 2.51086e-05;  // A     device run, M1 of 20 fingers
parameter real m1_vt       = 0.583931;     // V     device run
parameter real m1_s        = 0.0357522;    // V     device run
parameter real m1_n        = 1.44333;      // 1     device run
parameter real m1_lam      = 0.0384637;    // 1/V   device run
parameter real m1_theta    = 2.95516e-16;  // 1/V   device run
parameter real m1_sigma    = 0.00310363;   // 1     device run

parameter real copy_k      = 7.46645e-06;  // A     device run, droop copy of M1
parameter real copy_vt     = 0.583275;     // V     device run
parameter real copy_s      = 0.0356548;    // V     device run
parameter real copy_n      = 1.44769;      // 1     device run
parameter real copy_lam    = 0.0394663;    // 1/V   device run
parameter real copy_theta  = 5.32769e-20;  // 1/V   device run
parameter real copy_sigma  = 0.00297317;   // 1     device run

parameter real m2_k        = 1.06421e-05;  // A     device run, M2 from the resting X
parameter real m2_vt       = 0.707902;     // V     device run
parameter real m2_s        = 0.0312173;    // V     device run
parameter real m2_n        = 1.40741;      // 1     device run
parameter real m2_lam      = 0.0415304;    // 1/V   device run
parameter real m2_theta    = 0.143435;     // 1/V   device run
parameter real m2_sigma    = 0.0213716;    // 1     device run

parameter real mqd_k       = 3.55874e-07;  // A     device run, Q diode MQD
parameter real mqd_vt      = 0.584158;     // V     device run
parameter real mqd_s       = 0.0364904;    // V     device run
parameter real mqd_n       = 1.44771;      // 1     device run
parameter real mqd_lam     = 0.0408706;    // 1/V   device run
parameter real mqd_theta   = 0.00360974;   // 1/V   device run
parameter real mqd_sigma   = 0.00269315;   // 1     device run

parameter real mq_k        = 1.26828e-06;  // A     device run, Q to PD mirror MQ
parameter real mq_vt       = 0.583617;     // V     device run
parameter real mq_s        = 0.0359853;    // V     device run
parameter real mq_n        = 1.44771;      // 1     device run
parameter real mq_lam      = 0.0408706;    // 1/V   device run
parameter real mq_theta    = 6.68799e-15;  // 1/V   device run
parameter real mq_sigma    = 0.00269315;   // 1     device run

parameter real md_k        = 1.5124e-06;   // A     device run, PD diode MD
parameter real md_vt       = 0.6176;       // V     device run
parameter real md_s        = 0.0317784;    // V     device run
parameter real md_n        = 1.45398;      // 1     device run
parameter real md_lam      = 0.0424846;    // 1/V   device run
parameter real md_theta    = 0.548895;     // 1/V   device run
parameter real md_sigma    = 0.0194196;    // 1     device run

parameter real mpd_k       = 9.82502e-06;  // A     device run, Y pull-down MPD1
parameter real mpd_vt      = 0.62882;      // V     device run
parameter real mpd_s       = 0.0327453;    // V     device run
parameter real mpd_n       = 1.45398;      // 1     device run
parameter real mpd_lam     = 0.0424846;    // 1/V   device run
parameter real mpd_theta   = 0.213188;     // 1/V   device run
parameter real mpd_sigma   = 0.0194196;    // 1     device run

parameter real mxd_k       = 1.51234e-06;  // A     device run, X diode MXD
parameter real mxd_vt      = 0.617505;     // V     device run
parameter real mxd_s       = 0.0317739;    // V     device run
parameter real mxd_n       = 1.45709;      // 1     device run
parameter real mxd_lam     = 0.042761;     // 1/V   device run
parameter real mxd_theta   = 0.549492;     // 1/V   device run
parameter real mxd_sigma   = 0.0192545;    // 1     device run

parameter real clamp_k     = 4.95983e-05;  // A     device run, VOUT clamp MXC
parameter real clamp_vt    = 0.631027;     // V     device run
parameter real clamp_s     = 0.0330404;    // V     device run
parameter real clamp_n     = 1.45709;      // 1     device run
parameter real clamp_lam   = 0.042761;     // 1/V   device run
parameter real clamp_theta = 0.203366;     // 1/V   device run
parameter real clamp_sigma = 0.0192545;    // 1     device run

// mirror outputs: current (A), output slope (1/V), saturation knee (V)
parameter real ib_i0       = 4.052e-05;    // A     sink run, I_B at X
parameter real ib_lam      = 0.298131;     // 1/V   sink run
parameter real ib_knee     = 0.0470322;    // V     sink run
parameter real iup_i0      = 9.75039e-06;  // A     sink run, I_UP into Y
parameter real iup_lam     = 0.00152003;   // 1/V   sink run
parameter real iup_knee    = 0.0607664;    // V     sink run
parameter real iq_i0       = 7.91201e-06;  // A     sink run, droop sink at Q
parameter real iq_lam      = 0.197787;     // 1/V   sink run
parameter real iq_knee     = 0.0518044;    // V     sink run
parameter real ir_i0       = 4.71059e-07;  // A     sink run, PD reset
parameter real ir_lam      = 0.386003;     // 1/V   sink run
parameter real ir_knee     = 0.0462606;    // V     sink run
parameter real ils_src     = 1.99846e-06;  // A     sink run, I_LS into VCTRL
parameter real ils_i0      = 1.99211e-06;  // A     sink run, I_LS out of VG
parameter real ils_knee    = 0.0558699;    // V     sink run
parameter real ls_ratio    = 0.05;         // 1     netlist, width of M_LS over M1
parameter real pu_ratio    = 8;            // 1     netlist, Y pull-up over MXD
parameter real vb2         = 1.05676;      // V     core run, gate of M2

// nodes
parameter real c_x         = 1.72307e-13;  // F     core run, X to ground
parameter real c_gd1       = 1.2764e-14;   // F     core run, X to VG
parameter real c_y0        = 6.06271e-13;  // F     core run, Y to VIN with the pass device off
parameter real c_y1        = 9.1987e-13;   // F     core run, Y to VIN with the pass device on
parameter real c_y_mid     = 0.636743;     // V     core run, V_SG of the pass device at mid-step
parameter real c_y_width   = 0.096771;     // V     core run, width of the step
parameter real c_z         = 2.98491e-11;  // F     core run, C_Z from Y to Z
parameter real c_zb        = 7.2506e-14;   // F     core run, Z to VSS
parameter real r_z         = 19584.2;      // Ohm   core run, R_Z from Z to VIN
parameter real c_vg        = 3.1096e-12;   // F     core run, VG to VCTRL
parameter real c_gs1       = 1.68889e-13;  // F     core run, VG to VSENSE
parameter real r_gb        = 1.20081e+06;  // Ohm   core run, VG to GB
parameter real c_gb        = 1.03863e-12;  // F     core run, GB to VSS
parameter real c_gsc       = 6.8023e-14;   // F     core run, GB to VSENSE
parameter real c_q         = 3.5767e-14;   // F     droop run, Q to VSS
parameter real c_gdc       = 4.63931e-15;  // F     core run, Q to GB
parameter real c_pd        = 3.25827e-14;  // F     droop run, PD to VSS
parameter real c_gdp       = 3.09151e-15;  // F     core run, PD to Y

// FVF bias line, as its deviation from rest
parameter real c_ibn       = 7.9667e-13;   // F     core run, bias line to VSS
parameter real g_ibn       = 1.85448e-05;  // S     core run, bias line diode
parameter real ibn_gain    = 18.5981;      // 1/V   core run, sink change per volt of the line
parameter real c_xb        = 7.16672e-14;  // F     core run, X to the bias line
parameter real c_qb        = 9.85445e-15;  // F     core run, Q to the bias line
parameter real c_pdb       = 5.15619e-15;  // F     core run, PD to the bias line

// error amplifier
parameter real ea_gm       = 1.93752e-05;  // S     EA run, transconductance
parameter real ea_isrc     = 1.09375e-05;  // A     EA run, largest output current out
parameter real ea_isnk     = 1.06072e-05;  // A     EA run, largest output current in
parameter real ea_voff     = -6.0278e-05;  // V     EA run, input offset
parameter real ea_gout     = 5.60506e-10;  // S     EA run, output conductance
parameter real ea_vout     = 1.2;          // V     EA run, output level of the offset
parameter real c_ctrl      = 2.00638e-11;  // F     EA run, C_CTRL and output

// divider: VOUT over tap = div_g0 + div_g1 code + div_g2 code^2
parameter real div_g0      = 1.92006;      // 1     divider run
parameter real div_g1      = 0.00500222;   // 1     divider run
parameter real div_g2      = -5.95932e-08; // 1     divider run
parameter real div_r       = 598371;       // Ohm   divider run, string

// -----------------------------------------------------------------------------
// Fixed values
// -----------------------------------------------------------------------------

// The logic width keeps the pin decode smooth, and the EN pulls stand for
// the hv switches that hold Y at VIN and VCTRL at VSS while EN is low.
localparam real vlogic  = 0.1;           // V
localparam real g_en    = 1.0e-4;        // S
localparam real g_off   = 1.0e-5;        // S
localparam real g_leak  = 1.0e-12;       // S
localparam real pu_knee = 0.3;           // V, compliance of the Y pull-up mirror

real vin, en, code, tap, vd, ea, i_up, i_xd, line;

analog begin

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------

    vin  = V(VIN, VSS);
    en   = 0.5*(1.0 + tanh((V(EN, VSS) - 0.5*vin)/vlogic));
    code =  1.0*0.5*(1.0 + tanh((V(TRIM0, VSS) - 0.5*vin)/vlogic))
          + 2.0*0.5*(1.0 + tanh((V(TRIM1, VSS) - 0.5*vin)/vlogic))
          + 4.0*0.5*(1.0 + tanh((V(TRIM2, VSS) - 0.5*vin)/vlogic))
          + 8.0*0.5*(1.0 + tanh((V(TRIM3, VSS) - 0.5*vin)/vlogic))
          + 16.0*0.5*(1.0 + tanh((V(TRIM4, VSS) - 0.5*vin)/vlogic));

    // -------------------------------------------------------------------------
    // Divider and error amplifier
    // -------------------------------------------------------------------------

    tap = V(VOUT, VSS)/(div_g0 + div_g1*code + div_g2*code*code);
    I(VOUT, VSS) <+ V(VOUT, VSS)/div_r;

    vd = V(VREF, VSS) - tap - ea_voff;
    if (vd > 0.0)
        ea = ea_isrc*tanh(ea_gm*vd/ea_isrc);
    else
        ea = ea_isnk*tanh(ea_gm*vd/ea_isnk);
    I(vctrl, VSS) <+ -en*ea + ea_gout*(V(vctrl, VSS) - ea_vout);
    I(vctrl, VSS) <+ c_ctrl*ddt(V(vctrl, VSS));
    I(vctrl, VSS) <+ (1.0 - en)*g_off*V(vctrl, VSS);

    // -------------------------------------------------------------------------
    // Level shifter
    // -------------------------------------------------------------------------

    I(VIN, vctrl) <+ en*ils_src;
    I(vctrl, vg)  <+ ls_ratio*mos(V(vctrl, vg), V(vctrl, vg),
                                  m1_k, m1_vt, m1_s, m1_n, m1_lam, m1_theta, m1_sigma);
    I(vg, VSS)    <+ en*mirror(V(vg, VSS), ils_i0, 0.0, ils_knee);
    I(vg, vctrl)  <+ c_vg*ddt(V(vg, vctrl));
    I(vg, VSENSE) <+ c_gs1*ddt(V(vg, VSENSE));

    I(vg, gb)     <+ V(vg, gb)/r_gb;
    I(gb, VSS)    <+ c_gb*ddt(V(gb, VSS));
    I(gb, VSENSE) <+ c_gsc*ddt(V(gb, VSENSE));

    // -------------------------------------------------------------------------
    // FVF bias line
    // -------------------------------------------------------------------------

    // The drains of I_B, the Q sink and the PD reset kick their shared gate
    // line, which moves all three sinks for some hundred nanoseconds.
    I(ibn, VSS) <+ g_ibn*V(ibn, VSS) + c_ibn*ddt(V(ibn, VSS));
    I(x, ibn)   <+ c_xb*ddt(V(x, ibn));
    I(q, ibn)   <+ c_qb*ddt(V(q, ibn));
    I(pd, ibn)  <+ c_pdb*ddt(V(pd, ibn));
    // The swing of the line is limited to a factor of e either way, because a
    // start without an operating point kicked it far enough to stall the run.
    line = exp(tanh(ibn_gain*V(ibn, VSS)));

    // -------------------------------------------------------------------------
    // Flipped voltage follower
    // -------------------------------------------------------------------------

    I(VSENSE, x) <+ mos(V(VSENSE, vg), V(VSENSE, x),
                        m1_k, m1_vt, m1_s, m1_n, m1_lam, m1_theta, m1_sigma);
    I(x, VSS)    <+ en*line*mirror(V(x, VSS), ib_i0, ib_lam, ib_knee);
    I(y, x)      <+ mos(en*vb2 - V(x, VSS), V(y, x),
                        m2_k, m2_vt, m2_s, m2_n, m2_lam, m2_theta, m2_sigma);
    I(x, VSS)    <+ c_x*ddt(V(x, VSS));
    I(x, vg)     <+ c_gd1*ddt(V(x, vg));

    i_up = en*mirror(V(VIN, y), iup_i0, iup_lam, iup_knee);
    I(VIN, y)    <+ i_up;
    I(VIN, y)    <+ ddt(c_y0*V(VIN, y)
                        + (c_y1 - c_y0)*c_y_width*softplus((V(VIN, y) - c_y_mid)/c_y_width));
    I(VIN, y)    <+ (1.0 - en)*g_en*V(VIN, y);

    // -------------------------------------------------------------------------
    // Pass device and Y network
    // -------------------------------------------------------------------------

    I(VIN, VOUT) <+ mos(V(VIN, y), V(VIN, VOUT),
                        pass_k, pass_vt, pass_s, pass_n, pass_lam, pass_theta, pass_sigma);

    I(y, z)      <+ c_z*ddt(V(y, z));
    I(VIN, z)    <+ V(VIN, z)/r_z;
    I(VIN, z)    <+ mos(V(VIN, y), V(VIN, z),
                        mz_k, mz_vt, mz_s, mz_n, mz_lam, mz_theta, mz_sigma);
    I(z, VSS)    <+ c_zb*ddt(V(z, VSS));

    // -------------------------------------------------------------------------
    // Droop pull-down of Y
    // -------------------------------------------------------------------------

    I(VSENSE, q) <+ mos(V(VSENSE, gb), V(VSENSE, q),
                        copy_k, copy_vt, copy_s, copy_n, copy_lam, copy_theta, copy_sigma);
    I(q, VSS)    <+ en*line*mirror(V(q, VSS), iq_i0, iq_lam, iq_knee);
    I(VOUT, q)   <+ mos(V(VOUT, q), V(VOUT, q),
                        mqd_k, mqd_vt, mqd_s, mqd_n, mqd_lam, mqd_theta, mqd_sigma);
    I(q, VSS)    <+ c_q*ddt(V(q, VSS));
    I(q, gb)     <+ c_gdc*ddt(V(q, gb));

    I(VOUT, pd)  <+ mos(V(VOUT, q), V(VOUT, pd),
                        mq_k, mq_vt, mq_s, mq_n, mq_lam, mq_theta, mq_sigma);
    I(pd, VSS)   <+ mos(V(pd, VSS), V(pd, VSS),
                        md_k, md_vt, md_s, md_n, md_lam, md_theta, md_sigma);
    I(pd, VSS)   <+ en*line*mirror(V(pd, VSS), ir_i0, ir_lam, ir_knee);
    I(pd, VSS)   <+ c_pd*ddt(V(pd, VSS));
    I(pd, y)     <+ c_gdp*ddt(V(pd, y));

    I(y, VSS)    <+ mos(V(pd, VSS), V(y, VSS),
                        mpd_k, mpd_vt, mpd_s, mpd_n, mpd_lam, mpd_theta, mpd_sigma);

    // -------------------------------------------------------------------------
    // Release clamp and pull-up of Y
    // -------------------------------------------------------------------------

    i_xd = mos(V(x, VSS), V(x, VSS),
               mxd_k, mxd_vt, mxd_s, mxd_n, mxd_lam, mxd_theta, mxd_sigma);
    I(x, VSS)    <+ i_xd;
    I(VOUT, VSS) <+ mos(V(x, VSS), V(VOUT, VSS),
                        clamp_k, clamp_vt, clamp_s, clamp_n, clamp_lam, clamp_theta, clamp_sigma);
    I(VIN, y)    <+ pu_ratio*i_xd*tanh(V(VIN, y)/pu_knee);

    // -------------------------------------------------------------------------
    // Leakage to VSS
    // -------------------------------------------------------------------------

    I(vctrl, VSS) <+ g_leak*V(vctrl, VSS);
    I(vg, VSS)    <+ g_leak*V(vg, VSS);
    I(gb, VSS)    <+ g_leak*V(gb, VSS);
    I(x, VSS)     <+ g_leak*V(x, VSS);
    I(y, VSS)     <+ g_leak*V(y, VSS);
    I(z, VSS)     <+ g_leak*V(z, VSS);
    I(q, VSS)     <+ g_leak*V(q, VSS);
    I(pd, VSS)    <+ g_leak*V(pd, VSS);
    I(ibn, VSS)   <+ g_leak*V(ibn, VSS);
end

endmodule
