// =============================================================================
// dinlo.va                  Dinlo regulator behavioural model
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module dinlo_va(VIN, VSS, VOUT, VSENSE, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);

inout VIN, VSS, VOUT, VSENSE, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
electrical VIN, VSS, VOUT, VSENSE, VREF, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
electrical vctrl, vg, gb, x, y, z, nd, qh, qf, vbh, n1, pd, sd, ibn;

// -----------------------------------------------------------------------------
// Device law
// -----------------------------------------------------------------------------

// The device laws are written source-referred, with V_GS and V_DS taken
// positive for both polarities. Every device sits with its bulk at its source
// except M2 and MCG, whose fits were taken with their sources at the resting
// X and QH, and MR2 and MD, whose laws were fitted where they sit, MR2 under
// MR1 and MD over its degeneration resistor.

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
parameter real pass_theta  = 1.13271e-18;  // 1/V   device run
parameter real pass_sigma  = 0.00472963;   // 1     device run

parameter real mz_k        = 5.07515e-07;  // A     device run, M_Z
parameter real mz_vt       = 0.583779;     // V     device run
parameter real mz_s        = 0.0364484;    // V     device run
parameter real mz_n        = 1.44553;      // 1     device run
parameter real mz_lam      = 0.0416593;    // 1/V   device run
parameter real mz_theta    = 1.92064e-14;  // 1/V   device run
parameter real mz_sigma    = 0.00286087;   // 1     device run

parameter real m1_k        = 2.51086e-05;  // A     device run, M1 of 20 fingers
parameter real m1_vt       = 0.583931;     // V     device run
parameter real m1_s        = 0.0357522;    // V     device run
parameter real m1_n        = 1.44333;      // 1     device run
parameter real m1_lam      = 0.0384637;    // 1/V   device run
parameter real m1_theta    = 2.95026e-16;  // 1/V   device run
parameter real m1_sigma    = 0.00310363;   // 1     device run

parameter real copy_k      = 2.5031e-06;   // A     device run, droop copy of M1
parameter real copy_vt     = 0.583276;     // V     device run
parameter real copy_s      = 0.0357658;    // V     device run
parameter real copy_n      = 1.44863;      // 1     device run
parameter real copy_lam    = 0.0403234;    // 1/V   device run
parameter real copy_theta  = 5.12353e-16;  // 1/V   device run
parameter real copy_sigma  = 0.00281789;   // 1     device run

parameter real m2_k        = 1.06383e-05;  // A     device run, M2 from the resting X
parameter real m2_vt       = 0.708166;     // V     device run
parameter real m2_s        = 0.0312131;    // V     device run
parameter real m2_n        = 1.40725;      // 1     device run
parameter real m2_lam      = 0.0415294;    // 1/V   device run
parameter real m2_theta    = 0.143296;     // 1/V   device run
parameter real m2_sigma    = 0.0213788;    // 1     device run

parameter real nd_k        = 4.42036e-07;  // A     device run, ND diode MND2
parameter real nd_vt       = 0.603547;     // V     device run
parameter real nd_s        = 0.0330667;    // V     device run
parameter real nd_n        = 1.41519;      // 1     device run
parameter real nd_lam      = 0.0419756;    // 1/V   device run
parameter real nd_theta    = 4.43771e-19;  // 1/V   device run
parameter real nd_sigma    = 0.00563641;   // 1     device run

parameter real mni_k       = 1.21874e-06;  // A     device run, 3x sink MNI into QH
parameter real mni_vt      = 0.601034;     // V     device run
parameter real mni_s       = 0.0321098;    // V     device run
parameter real mni_n       = 1.41519;      // 1     device run
parameter real mni_lam     = 0.0419756;    // 1/V   device run
parameter real mni_theta   = 1.79353e-18;  // 1/V   device run
parameter real mni_sigma   = 0.00563641;   // 1     device run

parameter real msh_k       = 2.18172e-06;  // A     device run, held share MSH of QH
parameter real msh_vt      = 0.616589;     // V     device run
parameter real msh_s       = 0.0357432;    // V     device run
parameter real msh_n       = 1.49609;      // 1     device run
parameter real msh_lam     = 0.0145838;    // 1/V   device run
parameter real msh_theta   = 6.49094e-20;  // 1/V   device run
parameter real msh_sigma   = 6.58495e-05;  // 1     device run

parameter real mcd_k       = 5.58626e-07;  // A     device run, QH diode MCD
parameter real mcd_vt      = 0.617568;     // V     device run
parameter real mcd_s       = 0.0359862;    // V     device run
parameter real mcd_n       = 1.49609;      // 1     device run
parameter real mcd_lam     = 0.0145838;    // 1/V   device run
parameter real mcd_theta   = 1.74711e-18;  // 1/V   device run
parameter real mcd_sigma   = 6.58495e-05;  // 1     device run

parameter real mcg_k       = 1.21694e-06;  // A     device run, common gate MCG, gate at the resting VBH
parameter real mcg_vt      = 0.85843;      // V     device run
parameter real mcg_s       = 0.0253636;    // V     device run
parameter real mcg_n       = 1.01677;      // 1     device run
parameter real mcg_lam     = 0.0265479;    // 1/V   device run
parameter real mcg_theta   = 3.17459e-17;  // 1/V   device run
parameter real mcg_sigma   = 0.00475462;   // 1     device run

parameter real mr1_k       = 5.56086e-07;  // A     device run, replica MR1 over MR2
parameter real mr1_vt      = 0.617366;     // V     device run
parameter real mr1_s       = 0.035922;     // V     device run
parameter real mr1_n       = 1.49609;      // 1     device run
parameter real mr1_lam     = 0.0145838;    // 1/V   device run
parameter real mr1_theta   = 4.70536e-16;  // 1/V   device run
parameter real mr1_sigma   = 6.58495e-05;  // 1     device run

parameter real mr2_k       = 1.4323e-06;   // A     device run, replica MR2 under MR1
parameter real mr2_vt      = 0.826741;     // V     device run
parameter real mr2_s       = 0.046412;     // V     device run
parameter real mr2_n       = 1.01677;      // 1     device run
parameter real mr2_lam     = 0.0265479;    // 1/V   device run
parameter real mr2_theta   = 1.49454e-18;  // 1/V   device run
parameter real mr2_sigma   = 0.00475462;   // 1     device run

parameter real md_k        = 9.5559e-07;   // A     branch run, PD diode MD over R_D
parameter real md_vt       = 0.592835;     // V     branch run
parameter real md_s        = 0.0300628;    // V     branch run
parameter real md_n        = 1.42602;      // 1     branch run
parameter real md_lam      = 0.0447353;    // 1/V   branch run
parameter real md_theta    = 2.98749;      // 1/V   branch run
parameter real md_sigma    = 0.0118894;    // 1     branch run

parameter real mpd_k       = 3.63098e-06;  // A     device run, Y pull-down MPD1
parameter real mpd_vt      = 0.62776;      // V     device run
parameter real mpd_s       = 0.0313295;    // V     device run
parameter real mpd_n       = 1.42602;      // 1     device run
parameter real mpd_lam     = 0.0447353;    // 1/V   device run
parameter real mpd_theta   = 0.0160119;    // 1/V   device run
parameter real mpd_sigma   = 0.0118894;    // 1     device run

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
parameter real ib_i0       = 4.05202e-05;  // A     sink run, I_B at X
parameter real ib_lam      = 0.298131;     // 1/V   sink run
parameter real ib_knee     = 0.0470322;    // V     sink run
parameter real iup_i0      = 9.7541e-06;   // A     sink run, I_UP into Y
parameter real iup_lam     = 0.00138198;   // 1/V   sink run
parameter real iup_knee    = 0.0607397;    // V     sink run
parameter real irs_i0      = 9.46663e-07;  // A     sink run, VBH sink MRS
parameter real irs_lam     = 0.0754442;    // 1/V   sink run
parameter real irs_knee    = 0.0569987;    // V     sink run
parameter real ils_src     = 1.99846e-06;  // A     sink run, I_LS into VCTRL
parameter real ils_i0      = 1.9921e-06;   // A     sink run, I_LS out of VG
parameter real ils_knee    = 0.0558699;    // V     sink run
parameter real ls_ratio    = 0.05;         // 1     netlist, width of M_LS over M1
parameter real pu_ratio    = 8;            // 1     netlist, Y pull-up over MXD
parameter real vb2         = 1.05676;      // V     core run, gate of M2

// nodes
parameter real c_x         = 1.46274e-13;  // F     core run, X to ground
parameter real c_gd1       = 1.26672e-14;  // F     core run, X to VG
parameter real c_y0        = 6.17246e-13;  // F     core run, Y to VIN with the pass device off
parameter real c_y1        = 9.42904e-13;  // F     core run, Y to VIN with the pass device on
parameter real c_y_mid     = 0.640617;     // V     core run, V_SG of the pass device at mid-step
parameter real c_y_width   = 0.104039;     // V     core run, width of the step
parameter real c_z         = 2.99671e-11;  // F     core run, C_Z from Y to Z
parameter real c_zb        = 7.07755e-14;  // F     core run, Z to VSS
parameter real r_z         = 19198.7;      // Ohm   core run, R_Z from Z to VIN
parameter real c_vg        = 3.11288e-12;  // F     core run, VG to VCTRL
parameter real c_gs1       = 1.46776e-13;  // F     core run, VG to VSENSE
parameter real r_gb        = 1.16956e+06;  // Ohm   core run, VG to GB
parameter real c_gb        = 1.0501e-12;   // F     core run, GB to VSS
parameter real c_gsc       = 2.0372e-14;   // F     core run, GB to VSENSE
parameter real c_nd        = 4.61526e-14;  // F     core run, ND to VSS
parameter real c_gdc       = 1.89137e-15;  // F     core run, ND to GB
parameter real c_d         = 4.3e-13;      // F     core run, C_D from ND to VSENSE
parameter real c_qh        = 6.85728e-14;  // F     droop run, QH to VIN
parameter real c_gdi       = 2.90044e-15;  // F     core run, QH to ND
parameter real r_f         = 1.16957e+06;  // Ohm   core run, QH to QF
parameter real c_f         = 2.19027e-12;  // F     core run, QF to VIN
parameter real c_gsg       = 5.77078e-15;  // F     core run, QH to VBH
parameter real c_bh        = 5.49932e-13;  // F     core run, VBH to VIN
parameter real c_n1        = 3.64747e-14;  // F     core run, N1 to VIN
parameter real c_pd        = 3.24132e-14;  // F     droop run, PD to VSS
parameter real c_gdp       = 4.26116e-15;  // F     core run, PD to Y
parameter real c_ndp       = 4.10529e-15;  // F     core run, PD to ND
parameter real c_qhp       = 4.33549e-15;  // F     core run, PD to QH
parameter real r_d         = 33015.4;      // Ohm   branch run, SD to VSS
parameter real c_sd        = 1.17473e-14;  // F     core run, SD to VSS

// FVF bias line, as its deviation from rest
parameter real c_ibn       = 5.77697e-13;  // F     core run, bias line to VSS
parameter real g_ibn       = 1.85449e-05;  // S     core run, bias line diode
parameter real ibn_gain    = 18.5982;      // 1/V   core run, sink change per volt of the line
parameter real c_xb        = 6.15542e-14;  // F     core run, X to the bias line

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

    // The drain of I_B kicks its gate line, which moves I_B and the VBH sink
    // for some hundred nanoseconds.
    I(ibn, VSS) <+ g_ibn*V(ibn, VSS) + c_ibn*ddt(V(ibn, VSS));
    I(x, ibn)   <+ c_xb*ddt(V(x, ibn));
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

    // copy into the ND diode, mirrored 3x into QH, and C_D from VSENSE
    I(VSENSE, nd) <+ mos(V(VSENSE, gb), V(VSENSE, nd),
                         copy_k, copy_vt, copy_s, copy_n, copy_lam, copy_theta, copy_sigma);
    I(nd, VSS)    <+ mos(V(nd, VSS), V(nd, VSS),
                         nd_k, nd_vt, nd_s, nd_n, nd_lam, nd_theta, nd_sigma);
    I(nd, VSS)    <+ c_nd*ddt(V(nd, VSS));
    I(nd, gb)     <+ c_gdc*ddt(V(nd, gb));
    I(nd, VSENSE) <+ c_d*ddt(V(nd, VSENSE));
    I(qh, VSS)    <+ mos(V(nd, VSS), V(qh, VSS),
                         mni_k, mni_vt, mni_s, mni_n, mni_lam, mni_theta, mni_sigma);
    I(qh, nd)     <+ c_gdi*ddt(V(qh, nd));
    I(pd, nd)     <+ c_ndp*ddt(V(pd, nd));

    // QH diode and the held share, its gate filtered through R_F C_F
    I(VIN, qh)    <+ mos(V(VIN, qh), V(VIN, qh),
                         mcd_k, mcd_vt, mcd_s, mcd_n, mcd_lam, mcd_theta, mcd_sigma);
    I(VIN, qh)    <+ mos(V(VIN, qf), V(VIN, qh),
                         msh_k, msh_vt, msh_s, msh_n, msh_lam, msh_theta, msh_sigma);
    I(VIN, qh)    <+ c_qh*ddt(V(VIN, qh));
    I(qh, qf)     <+ V(qh, qf)/r_f;
    I(VIN, qf)    <+ c_f*ddt(V(VIN, qf));

    // common gate into PD, its gate from the replica pair
    I(qh, pd)     <+ mos(V(qh, vbh), V(qh, pd),
                         mcg_k, mcg_vt, mcg_s, mcg_n, mcg_lam, mcg_theta, mcg_sigma);
    I(qh, vbh)    <+ c_gsg*ddt(V(qh, vbh));
    I(pd, qh)     <+ c_qhp*ddt(V(pd, qh));
    I(VIN, n1)    <+ mos(V(VIN, n1), V(VIN, n1),
                         mr1_k, mr1_vt, mr1_s, mr1_n, mr1_lam, mr1_theta, mr1_sigma);
    I(VIN, n1)    <+ c_n1*ddt(V(VIN, n1));
    I(n1, vbh)    <+ mos(V(n1, vbh), V(n1, vbh),
                         mr2_k, mr2_vt, mr2_s, mr2_n, mr2_lam, mr2_theta, mr2_sigma);
    I(vbh, VSS)   <+ en*line*mirror(V(vbh, VSS), irs_i0, irs_lam, irs_knee);
    I(VIN, vbh)   <+ c_bh*ddt(V(VIN, vbh));

    // degenerated PD diode and the pull-down of Y
    I(pd, sd)     <+ mos(V(pd, sd), V(pd, sd),
                         md_k, md_vt, md_s, md_n, md_lam, md_theta, md_sigma);
    I(sd, VSS)    <+ V(sd, VSS)/r_d + c_sd*ddt(V(sd, VSS));
    I(pd, VSS)    <+ c_pd*ddt(V(pd, VSS));
    I(pd, y)      <+ c_gdp*ddt(V(pd, y));
    I(y, VSS)     <+ mos(V(pd, VSS), V(y, VSS),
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
    I(nd, VSS)    <+ g_leak*V(nd, VSS);
    I(qh, VSS)    <+ g_leak*V(qh, VSS);
    I(qf, VSS)    <+ g_leak*V(qf, VSS);
    I(vbh, VSS)   <+ g_leak*V(vbh, VSS);
    I(n1, VSS)    <+ g_leak*V(n1, VSS);
    I(pd, VSS)    <+ g_leak*V(pd, VSS);
    I(sd, VSS)    <+ g_leak*V(sd, VSS);
    I(ibn, VSS)   <+ g_leak*V(ibn, VSS);
end

endmodule
