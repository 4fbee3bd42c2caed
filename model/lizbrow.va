`include "constants.vams"
`include "disciplines.vams"

module lizbrow(VDD, VSS, SPEED, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RESET_N);
    inout VDD, VSS, SPEED, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RESET_N;
    electrical VDD, VSS, SPEED, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, RESET_N;
    electrical state;

    // defaults from the model bench at tt_027C_1v80
    // reference
    parameter real vref0 = 0.585349 from (0:inf);
    parameter real vref_tc1 = -0.000127233;
    parameter real vref_tc2 = 2.57523e-06;
    parameter real vref_tc3 = 1.23118e-08;
    parameter real vref_line = 0.0120581;
    parameter real rail0 = 1.62 from (0:inf);
    parameter real tnom = 27.0;

    // divider ratio by trim code
    parameter real ratio00 = 0.412887 from (0:1);
    parameter real ratio01 = 0.409145 from (0:1);
    parameter real ratio02 = 0.405459 from (0:1);
    parameter real ratio03 = 0.40185 from (0:1);
    parameter real ratio04 = 0.398284 from (0:1);
    parameter real ratio05 = 0.394801 from (0:1);
    parameter real ratio06 = 0.391368 from (0:1);
    parameter real ratio07 = 0.388005 from (0:1);
    parameter real ratio08 = 0.384671 from (0:1);
    parameter real ratio09 = 0.381421 from (0:1);
    parameter real ratio10 = 0.378216 from (0:1);
    parameter real ratio11 = 0.375074 from (0:1);
    parameter real ratio12 = 0.371966 from (0:1);
    parameter real ratio13 = 0.368926 from (0:1);
    parameter real ratio14 = 0.365927 from (0:1);
    parameter real ratio15 = 0.362985 from (0:1);
    parameter real ratio16 = 0.360061 from (0:1);
    parameter real ratio17 = 0.357213 from (0:1);
    parameter real ratio18 = 0.3544 from (0:1);
    parameter real ratio19 = 0.35164 from (0:1);
    parameter real ratio20 = 0.348907 from (0:1);
    parameter real ratio21 = 0.346231 from (0:1);
    parameter real ratio22 = 0.343588 from (0:1);
    parameter real ratio23 = 0.340994 from (0:1);
    parameter real ratio24 = 0.338416 from (0:1);
    parameter real ratio25 = 0.335899 from (0:1);
    parameter real ratio26 = 0.333411 from (0:1);
    parameter real ratio27 = 0.330967 from (0:1);
    parameter real ratio28 = 0.328545 from (0:1);
    parameter real ratio29 = 0.326172 from (0:1);
    parameter real ratio30 = 0.323825 from (0:1);
    parameter real ratio31 = 0.32152 from (0:1);

    // comparator
    parameter real offset_fast = -3.82741e-06;
    parameter real offset_fast_tc1 = -1.4076e-07;
    parameter real offset_fast_tc2 = 1.59616e-09;
    parameter real offset_slow = -8.23007e-05;
    parameter real offset_slow_tc1 = 5.828e-07;
    parameter real offset_slow_tc2 = -9.83927e-09;
    parameter real hysteresis_fast = 0.0115045 from [0:inf);
    parameter real hysteresis_fast_tc1 = -1.0987e-05;
    parameter real hysteresis_fast_tc2 = -3.09096e-07;
    parameter real hysteresis_slow = 0.0125402 from [0:inf);
    parameter real hysteresis_slow_tc1 = 6.16557e-06;
    parameter real hysteresis_slow_tc2 = -3.45897e-07;
    parameter real tau_fast = 5.2178e-07 from (0:inf);
    parameter real tau_slow = 1.93305e-06 from (0:inf);
    // a wider tanh folds inside the hysteresis: 0.1 mV put the trip 0.3 mV early at the input
    parameter real input_width = 1.0e-6 from (0:inf);

    // supply and output
    parameter real bottom_conductance = 1.92886e-07 from [0:inf);
    parameter real core_current_fast = 1.3579e-06 from [0:inf);
    parameter real core_current_slow = 7.77095e-07 from [0:inf);
    parameter real hold_level = 0.260477 from [0:inf);
    parameter real output_resistance = 5.0e3 from (0:inf);
    parameter real logic_width = 0.01 from (0:inf);

    real rail, celsius, reference, sense, ratio, speed, up;
    real bit4, bit3, bit2, bit1, bit0;
    real pair0000, pair0001, pair0010, pair0011, pair0100, pair0101, pair0110, pair0111;
    real pair1000, pair1001, pair1010, pair1011, pair1100, pair1101, pair1110, pair1111;
    real quad000, quad001, quad010, quad011, quad100, quad101, quad110, quad111;
    real octet00, octet01, octet10, octet11, half0, half1;
    real offset_low, offset_high, offset, hysteresis_low, hysteresis_high, hysteresis, tau, drive;

    analog begin
        rail = V(VDD, VSS);
        celsius = $temperature - `P_CELSIUS0 - tnom;

        // pins read against half the rail
        bit4 = 0.5 * (1.0 + tanh((V(TRIM4, VSS) - 0.5 * rail) / logic_width));
        bit3 = 0.5 * (1.0 + tanh((V(TRIM3, VSS) - 0.5 * rail) / logic_width));
        bit2 = 0.5 * (1.0 + tanh((V(TRIM2, VSS) - 0.5 * rail) / logic_width));
        bit1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) - 0.5 * rail) / logic_width));
        bit0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) - 0.5 * rail) / logic_width));
        speed = 0.5 * (1.0 + tanh((V(SPEED, VSS) - 0.5 * rail) / logic_width));

        // reference
        reference = vref0 + vref_tc1 * celsius + vref_tc2 * celsius * celsius
            + vref_tc3 * celsius * celsius * celsius + vref_line * (rail - rail0);

        // divider, linear in each bit
        pair0000 = ratio00 + bit0 * (ratio01 - ratio00);
        pair0001 = ratio02 + bit0 * (ratio03 - ratio02);
        pair0010 = ratio04 + bit0 * (ratio05 - ratio04);
        pair0011 = ratio06 + bit0 * (ratio07 - ratio06);
        pair0100 = ratio08 + bit0 * (ratio09 - ratio08);
        pair0101 = ratio10 + bit0 * (ratio11 - ratio10);
        pair0110 = ratio12 + bit0 * (ratio13 - ratio12);
        pair0111 = ratio14 + bit0 * (ratio15 - ratio14);
        pair1000 = ratio16 + bit0 * (ratio17 - ratio16);
        pair1001 = ratio18 + bit0 * (ratio19 - ratio18);
        pair1010 = ratio20 + bit0 * (ratio21 - ratio20);
        pair1011 = ratio22 + bit0 * (ratio23 - ratio22);
        pair1100 = ratio24 + bit0 * (ratio25 - ratio24);
        pair1101 = ratio26 + bit0 * (ratio27 - ratio26);
        pair1110 = ratio28 + bit0 * (ratio29 - ratio28);
        pair1111 = ratio30 + bit0 * (ratio31 - ratio30);

        quad000 = pair0000 + bit1 * (pair0001 - pair0000);
        quad001 = pair0010 + bit1 * (pair0011 - pair0010);
        quad010 = pair0100 + bit1 * (pair0101 - pair0100);
        quad011 = pair0110 + bit1 * (pair0111 - pair0110);
        quad100 = pair1000 + bit1 * (pair1001 - pair1000);
        quad101 = pair1010 + bit1 * (pair1011 - pair1010);
        quad110 = pair1100 + bit1 * (pair1101 - pair1100);
        quad111 = pair1110 + bit1 * (pair1111 - pair1110);

        octet00 = quad000 + bit2 * (quad001 - quad000);
        octet01 = quad010 + bit2 * (quad011 - quad010);
        octet10 = quad100 + bit2 * (quad101 - quad100);
        octet11 = quad110 + bit2 * (quad111 - quad110);

        half0 = octet00 + bit3 * (octet01 - octet00);
        half1 = octet10 + bit3 * (octet11 - octet10);

        ratio = half0 + bit4 * (half1 - half0);
        sense = ratio * rail;

        // comparator, a bistable state between -1 (reset) and +1 (rail good)
        offset_low = offset_slow + (offset_slow_tc1 + offset_slow_tc2 * celsius) * celsius;
        offset_high = offset_fast + (offset_fast_tc1 + offset_fast_tc2 * celsius) * celsius;
        offset = offset_low + speed * (offset_high - offset_low);
        hysteresis_low = hysteresis_slow + (hysteresis_slow_tc1 + hysteresis_slow_tc2 * celsius) * celsius;
        hysteresis_high = hysteresis_fast + (hysteresis_fast_tc1 + hysteresis_fast_tc2 * celsius) * celsius;
        hysteresis = max(hysteresis_low + speed * (hysteresis_high - hysteresis_low), 0.0);
        tau = tau_slow + speed * (tau_fast - tau_slow);
        drive = (sense - reference - offset + 0.5 * hysteresis * V(state)) / input_width;
        I(state) <+ V(state) - tanh(drive);
        I(state) <+ tau * ddt(V(state));

        // output stage
        up = 0.5 * (1.0 + tanh(V(state) / 0.05)) * 0.5 * (1.0 + tanh((rail - hold_level) / logic_width));
        I(VDD, RESET_N) <+ up * V(VDD, RESET_N) / output_resistance;
        I(RESET_N, VSS) <+ (1.0 - up) * V(RESET_N, VSS) / output_resistance;

        // supply current
        I(VDD, VSS) <+ bottom_conductance * ratio * rail
            + (core_current_slow + speed * (core_current_fast - core_current_slow)) * tanh(rail / 0.1);
    end
endmodule
