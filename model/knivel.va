`include "disciplines.vams"

module knivel(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;
    electrical gate, tank;
    branch (tank, vss) coil;

    // INPUT
    (* desc = "input resistance, gm Ls / Cgs referred to RFIN", units = "Ohm" *)
    parameter real rin = 50 from (0:inf);
    (* desc = "input series inductance", units = "H" *)
    parameter real lin = 1n from [0:inf);
    (* desc = "input series capacitance, the gate node to VSS", units = "F" *)
    parameter real cin = 250f from (0:inf);

    // TRANSCONDUCTANCE
    (* desc = "small-signal transconductance", units = "S" *)
    parameter real gm = 50m from [0:inf);
    (* desc = "third-order coefficient of the drain current", units = "A/V^3" *)
    parameter real a3 = 0;

    // OUTPUT TANK AND FOLLOWER
    (* desc = "tank resistance", units = "Ohm" *)
    parameter real rt = 200 from (0:inf);
    (* desc = "tank inductance", units = "H" *)
    parameter real lt = 2n from (0:inf);
    (* desc = "tank capacitance", units = "F" *)
    parameter real ct = 2.1p from (0:inf);
    (* desc = "follower gain from the tank to RFOUT", units = "V/V" *)
    parameter real af = 0.8 from [0:inf);

    // NOISE AND SUPPLY
    (* desc = "equivalent input noise voltage, in series at RFIN", units = "V/sqrt(Hz)" *)
    parameter real en = 0 from [0:inf);
    (* desc = "equivalent input noise current, in shunt at RFIN", units = "A/sqrt(Hz)" *)
    parameter real in = 0 from [0:inf);
    (* desc = "supply current from VDD to VSS", units = "A" *)
    parameter real idd = 5m from [0:inf);

    // The gate node has no DC path of its own. The leak gives it one, nine decades
    // below the admittance of cin at 2.4 GHz.
    (* desc = "leak across cin for the DC operating point", units = "S" *)
    parameter real gleak = 1e-12 from (0:inf);

    real vgs;

    analog begin
        V(rfin, gate) <+ rin * I(rfin, gate) + lin * ddt(I(rfin, gate)) + white_noise(en * en, "en");
        I(rfin, vss) <+ white_noise(in * in, "in");
        I(gate, vss) <+ cin * ddt(V(gate, vss)) + gleak * V(gate, vss);

        vgs = V(gate, vss);
        I(tank, vss) <+ gm * vgs + a3 * vgs * vgs * vgs;

        I(tank, vss) <+ V(tank, vss) / rt + ct * ddt(V(tank, vss));
        V(coil) <+ lt * ddt(I(coil));

        V(rfout, vss) <+ af * V(tank, vss);
        I(vdd, vss) <+ idd;
    end
endmodule
