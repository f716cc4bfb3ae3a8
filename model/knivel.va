`include "disciplines.vams"
`include "constants.vams"

module knivel(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;
    electrical gate, tank;
    electrical shared, separate;
    branch (tank, vss) coil;

    // GAIN STEP
    // A stepped mode's parameter, suffixed 01, 10 or 11, defaults to mode 00's, and its share
    // to the nominal step.
    (* desc = "gain step GAIN1 GAIN0 as a number, 0 for 00 (full gain) to 3 for 11", type = "instance" *)
    parameter integer mode = 0 from [0:3];

    // INPUT
    (* desc = "input resistance, gm Ls / Cgs referred to RFIN, mode 00", units = "Ohm" *)
    parameter real rin = 50 from (0:inf);
    (* desc = "input series inductance, mode 00", units = "H" *)
    parameter real lin = 1n from [0:inf);
    (* desc = "input series capacitance, the gate node to VSS, mode 00", units = "F" *)
    parameter real cin = 250f from (0:inf);
    (* desc = "input resistance, mode 01", units = "Ohm" *)
    parameter real rin_01 = rin from (0:inf);
    (* desc = "input series inductance, mode 01", units = "H" *)
    parameter real lin_01 = lin from [0:inf);
    (* desc = "input series capacitance, mode 01", units = "F" *)
    parameter real cin_01 = cin from (0:inf);
    (* desc = "input resistance, mode 10", units = "Ohm" *)
    parameter real rin_10 = rin from (0:inf);
    (* desc = "input series inductance, mode 10", units = "H" *)
    parameter real lin_10 = lin from [0:inf);
    (* desc = "input series capacitance, mode 10", units = "F" *)
    parameter real cin_10 = cin from (0:inf);
    (* desc = "input resistance, mode 11", units = "Ohm" *)
    parameter real rin_11 = rin from (0:inf);
    (* desc = "input series inductance, mode 11", units = "H" *)
    parameter real lin_11 = lin from [0:inf);
    (* desc = "input series capacitance, mode 11", units = "F" *)
    parameter real cin_11 = cin from (0:inf);

    // TRANSCONDUCTANCE AND SHARE
    (* desc = "small-signal transconductance", units = "S" *)
    parameter real gm = 50m from [0:inf);
    (* desc = "third-order coefficient of the drain current", units = "A/V^3" *)
    parameter real a3 = 0;
    (* desc = "share of the drain current that reaches the tank, mode 01", units = "" *)
    parameter real share_01 = 0.5 from [0:1];
    (* desc = "share of the drain current that reaches the tank, mode 10", units = "" *)
    parameter real share_10 = 0.25 from [0:1];
    (* desc = "share of the drain current that reaches the tank, mode 11", units = "" *)
    parameter real share_11 = 0.125 from [0:1];

    // OUTPUT TANK AND FOLLOWER
    (* desc = "tank inductance", units = "H" *)
    parameter real lt = 2n from (0:inf);
    (* desc = "tank resistance, mode 00", units = "Ohm" *)
    parameter real rt = 200 from (0:inf);
    (* desc = "tank capacitance, mode 00", units = "F" *)
    parameter real ct = 2.1p from (0:inf);
    (* desc = "tank resistance, mode 01", units = "Ohm" *)
    parameter real rt_01 = rt from (0:inf);
    (* desc = "tank capacitance, mode 01", units = "F" *)
    parameter real ct_01 = ct from (0:inf);
    (* desc = "tank resistance, mode 10", units = "Ohm" *)
    parameter real rt_10 = rt from (0:inf);
    (* desc = "tank capacitance, mode 10", units = "F" *)
    parameter real ct_10 = ct from (0:inf);
    (* desc = "tank resistance, mode 11", units = "Ohm" *)
    parameter real rt_11 = rt from (0:inf);
    (* desc = "tank capacitance, mode 11", units = "F" *)
    parameter real ct_11 = ct from (0:inf);
    (* desc = "follower gain from the tank to RFOUT", units = "V/V" *)
    parameter real af = 0.8 from [0:inf);

    // NOISE
    // The noise voltage sits in series at RFIN and the noise current in shunt at RFIN, with
    // the correlation coefficient <in en*>/(in en) given by its magnitude and phase at fc.
    (* desc = "frequency at which the correlation phase holds", units = "Hz" *)
    parameter real fc = 2.44G from (0:inf);
    (* desc = "input noise voltage, mode 00", units = "V/sqrt(Hz)" *)
    parameter real en = 0 from [0:inf);
    (* desc = "input noise current, mode 00", units = "A/sqrt(Hz)" *)
    parameter real in = 0 from [0:inf);
    (* desc = "magnitude of the noise correlation, mode 00", units = "" *)
    parameter real correlation = 0 from [0:1];
    (* desc = "phase of the noise correlation, mode 00", units = "deg" *)
    parameter real correlation_phase = 0 from [-180:180];
    (* desc = "input noise voltage, mode 01", units = "V/sqrt(Hz)" *)
    parameter real en_01 = en from [0:inf);
    (* desc = "input noise current, mode 01", units = "A/sqrt(Hz)" *)
    parameter real in_01 = in from [0:inf);
    (* desc = "magnitude of the noise correlation, mode 01", units = "" *)
    parameter real correlation_01 = correlation from [0:1];
    (* desc = "phase of the noise correlation, mode 01", units = "deg" *)
    parameter real correlation_phase_01 = correlation_phase from [-180:180];
    (* desc = "input noise voltage, mode 10", units = "V/sqrt(Hz)" *)
    parameter real en_10 = en from [0:inf);
    (* desc = "input noise current, mode 10", units = "A/sqrt(Hz)" *)
    parameter real in_10 = in from [0:inf);
    (* desc = "magnitude of the noise correlation, mode 10", units = "" *)
    parameter real correlation_10 = correlation from [0:1];
    (* desc = "phase of the noise correlation, mode 10", units = "deg" *)
    parameter real correlation_phase_10 = correlation_phase from [-180:180];
    (* desc = "input noise voltage, mode 11", units = "V/sqrt(Hz)" *)
    parameter real en_11 = en from [0:inf);
    (* desc = "input noise current, mode 11", units = "A/sqrt(Hz)" *)
    parameter real in_11 = in from [0:inf);
    (* desc = "magnitude of the noise correlation, mode 11", units = "" *)
    parameter real correlation_11 = correlation from [0:1];
    (* desc = "phase of the noise correlation, mode 11", units = "deg" *)
    parameter real correlation_phase_11 = correlation_phase from [-180:180];

    // SUPPLY
    (* desc = "supply current from VDD to VSS", units = "A" *)
    parameter real idd = 5m from [0:inf);

    // The gate node has no DC path of its own. The leak gives it one, nine decades
    // below the admittance of cin at 2.4 GHz.
    (* desc = "leak across cin for the DC operating point", units = "S" *)
    parameter real gleak = 1e-12 from (0:inf);

    real input_resistance, input_inductance, input_capacitance, share;
    real tank_resistance, tank_capacitance;
    real noise_voltage, noise_current, phase, correlation_real, correlation_imaginary, correlation_magnitude;
    real vgs;

    analog begin
        // PARAMETERS OF THE MODE
        case (mode)
            1: begin
                input_resistance = rin_01; input_inductance = lin_01; input_capacitance = cin_01;
                share = share_01; tank_resistance = rt_01; tank_capacitance = ct_01;
                noise_voltage = en_01; noise_current = in_01;
                correlation_magnitude = correlation_01; phase = correlation_phase_01;
            end
            2: begin
                input_resistance = rin_10; input_inductance = lin_10; input_capacitance = cin_10;
                share = share_10; tank_resistance = rt_10; tank_capacitance = ct_10;
                noise_voltage = en_10; noise_current = in_10;
                correlation_magnitude = correlation_10; phase = correlation_phase_10;
            end
            3: begin
                input_resistance = rin_11; input_inductance = lin_11; input_capacitance = cin_11;
                share = share_11; tank_resistance = rt_11; tank_capacitance = ct_11;
                noise_voltage = en_11; noise_current = in_11;
                correlation_magnitude = correlation_11; phase = correlation_phase_11;
            end
            default: begin
                input_resistance = rin; input_inductance = lin; input_capacitance = cin;
                share = 1.0; tank_resistance = rt; tank_capacitance = ct;
                noise_voltage = en; noise_current = in;
                correlation_magnitude = correlation; phase = correlation_phase;
            end
        endcase
        correlation_real = correlation_magnitude * cos(phase * `M_PI / 180);
        correlation_imaginary = correlation_magnitude * sin(phase * `M_PI / 180);

        // UNIT NOISE NODES
        // Each node holds a white noise of 1 V^2/Hz across 1 ohm, and the shared one drives both
        // noise sources. ddt turns the imaginary part of the correlation by 90 degrees, so that
        // part holds its size at fc and grows in proportion to frequency elsewhere.
        I(shared, vss) <+ V(shared, vss) + white_noise(1, "shared");
        I(separate, vss) <+ V(separate, vss) + white_noise(1, "separate");

        // INPUT
        V(rfin, gate) <+ input_resistance * I(rfin, gate) + input_inductance * ddt(I(rfin, gate))
                         + noise_voltage * V(shared, vss);
        I(rfin, vss) <+ noise_current * (correlation_real * V(shared, vss)
                                         + correlation_imaginary * ddt(V(shared, vss)) / (2 * `M_PI * fc)
                                         + sqrt(1 - correlation_magnitude * correlation_magnitude) * V(separate, vss));
        I(gate, vss) <+ input_capacitance * ddt(V(gate, vss)) + gleak * V(gate, vss);

        // DRAIN CURRENT TO THE TANK
        vgs = V(gate, vss);
        I(tank, vss) <+ share * (gm * vgs + a3 * vgs * vgs * vgs);

        // TANK AND FOLLOWER
        I(tank, vss) <+ V(tank, vss) / tank_resistance + tank_capacitance * ddt(V(tank, vss));
        V(coil) <+ lt * ddt(I(coil));
        V(rfout, vss) <+ af * V(tank, vss);

        // SUPPLY
        I(vdd, vss) <+ idd;
    end
endmodule
