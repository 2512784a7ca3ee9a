// ----------------------------------------------------------------------------
// cinchbias.va   output currents of the bias macro
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module cinchbias_output(sink, source, vdd, vss, range, pd,
                        trim5, trim4, trim3, trim2, trim1, trim0);
    inout  sink, source, vdd, vss;
    input  range, pd, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical sink, source, vdd, vss, range, pd;
    electrical trim5, trim4, trim3, trim2, trim1, trim0;

    // nominal currents at vdd_nominal with the output at v_hold
    parameter real sink_20      = 20e-6  from (0:inf);
    parameter real sink_100     = 100e-6 from (0:inf);
    parameter real source_20    = 20e-6  from (0:inf);
    parameter real source_100   = 100e-6 from (0:inf);
    parameter real vdd_nominal  = 1.2    from (0:inf);
    parameter real v_hold       = 0.6    from (0:inf);

    // relative change per volt of VDD and of the output
    parameter real sink_supply        = 0.0;
    parameter real source_supply      = 0.0;
    parameter real sink_conductance   = 0.0;
    parameter real source_conductance = 0.0;

    // relative change per trim code away from code 32
    parameter real sink_trim    = 0.0071;
    parameter real source_trim  = 0.0071;

    // output current with PD high and the output at its worst voltage
    parameter real sink_leak    = 0.0 from [0:inf);
    parameter real source_leak  = 0.0 from [0:inf);

    // compliance knee, the voltage across the output that leaves 1/e short
    parameter real sink_knee    = 0.03 from (0:inf);
    parameter real source_knee  = 0.03 from (0:inf);

    real supply, select, down, code, across_sink, across_source;
    real nominal_sink, nominal_source, active_sink, active_source;

    // CMOS levels, so a narrow tanh picks high or low
    analog function real level;
        input value, supply;
        real value, supply;
        level = 0.5 * (1.0 + tanh((value - 0.5 * supply) / 0.02));
    endfunction

    analog begin
        supply = V(vdd, vss);

        select = level(V(range, vss), supply);
        down   = level(V(pd, vss), supply);
        code   = 32 * level(V(trim5, vss), supply) + 16 * level(V(trim4, vss), supply)
               +  8 * level(V(trim3, vss), supply) +  4 * level(V(trim2, vss), supply)
               +  2 * level(V(trim1, vss), supply) +      level(V(trim0, vss), supply);
        nominal_sink   = (sink_20   + select * (sink_100   - sink_20))
                       * (1.0 + sink_trim   * (code - 32));
        nominal_source = (source_20 + select * (source_100 - source_20))
                       * (1.0 + source_trim * (code - 32));

        across_sink   = max(V(sink, vss), 0.0);
        across_source = max(V(vdd, source), 0.0);

        active_sink = nominal_sink
            * (1.0 + sink_supply * (supply - vdd_nominal))
            * (1.0 + sink_conductance * (across_sink - v_hold))
            * (1.0 - exp(-across_sink / sink_knee));
        active_source = nominal_source
            * (1.0 + source_supply * (supply - vdd_nominal))
            * (1.0 + source_conductance * (across_source - v_hold))
            * (1.0 - exp(-across_source / source_knee));

        // power-down leakage grows with the voltage across the output
        I(sink, vss)   <+ (1.0 - down) * active_sink
                        + down * sink_leak * across_sink / supply;
        I(vdd, source) <+ (1.0 - down) * active_source
                        + down * source_leak * across_source / supply;
    end
endmodule
