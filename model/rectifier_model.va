// Rectifier model: the application network, the RF pads and the rectifier of the harvester,
// seen from the storage node as a current source with an output resistance.
//
//   I(V) = (V_oc - V) / R_o,  but never below -I_rev (the rectifier's reverse current at rest)
//   V_oc = voc * (P / P_ref) ^ voc_exp
//   R_o  = ro  * (P / P_ref) ^ ro_exp
//
// P is the available power of the 50 ohm antenna source, P_ref = 100 uW (-10 dBm), and each band
// (915 MHz, 2.45 GHz) has its own four coefficients; freq selects the band. The coefficients
// are fitted at each corner by the model bench from held runs on transistors.
// The instance reports the available power that it stands for (p_in), so that efficiency is
// P_OUT,DC / P_IN,AC as on the transistors. Continuous-time constructs only (OpenVAF).

`include "disciplines.vams"
`include "constants.vams"

module rectifier_model(vstore, vss);
    inout vstore, vss;
    electrical vstore, vss;

    // conditions of the instance: instance parameters
    (* desc = "available input power at the antenna port", units = "dBm", type = "instance" *)
    parameter real pin_dbm = -10.0 from [-60.0:30.0];
    (* desc = "carrier frequency", units = "Hz", type = "instance" *)
    parameter real freq = 915e6 from (0:inf);

    // coefficients at 915 MHz
    (* desc = "open-circuit level at P_ref, 915 MHz", units = "V" *)
    parameter real voc_915 = 1.5 from (0:inf);
    (* desc = "power exponent of the open-circuit level, 915 MHz" *)
    parameter real voc_exp_915 = 0.5 from [-10:10];
    (* desc = "output resistance at P_ref, 915 MHz", units = "Ohm" *)
    parameter real ro_915 = 30e3 from (0:inf);
    (* desc = "power exponent of the output resistance, 915 MHz" *)
    parameter real ro_exp_915 = -0.5 from [-10:10];

    // coefficients at 2.45 GHz
    (* desc = "open-circuit level at P_ref, 2.45 GHz", units = "V" *)
    parameter real voc_2450 = 1.2 from (0:inf);
    (* desc = "power exponent of the open-circuit level, 2.45 GHz" *)
    parameter real voc_exp_2450 = 0.5 from [-10:10];
    (* desc = "output resistance at P_ref, 2.45 GHz", units = "Ohm" *)
    parameter real ro_2450 = 30e3 from (0:inf);
    (* desc = "power exponent of the output resistance, 2.45 GHz" *)
    parameter real ro_exp_2450 = -0.5 from [-10:10];

    // rest
    (* desc = "reverse current into the rectifier above the open-circuit level", units = "A" *)
    parameter real i_rev = 40e-9 from [0:inf);
    (* desc = "width of the smooth corner between the line and the reverse current", units = "A" *)
    parameter real i_knee = 1e-9 from (0:inf);
    (* desc = "band boundary between 915 MHz and 2.45 GHz", units = "Hz" *)
    parameter real f_split = 1.5e9 from (0:inf);

    (* desc = "available input power that the instance stands for", units = "W" *)
    real p_in;
    (* desc = "open-circuit level", units = "V" *)
    real v_oc;
    (* desc = "output resistance", units = "Ohm" *)
    real r_o;

    real ratio, line, over;

    analog begin
        p_in = 1e-3 * pow(10.0, pin_dbm / 10.0);
        ratio = p_in / 100e-6;
        if (freq < f_split) begin
            v_oc = voc_915 * pow(ratio, voc_exp_915);
            r_o = ro_915 * pow(ratio, ro_exp_915);
        end else begin
            v_oc = voc_2450 * pow(ratio, voc_exp_2450);
            r_o = ro_2450 * pow(ratio, ro_exp_2450);
        end
        // the line (V_oc - V) / R_o, held above -I_rev by a smooth maximum
        line = (v_oc - V(vstore, vss)) / r_o;
        over = line + i_rev;
        I(vss, vstore) <+ -i_rev + 0.5 * (over + sqrt(over * over + 4.0 * i_knee * i_knee));
    end
endmodule
