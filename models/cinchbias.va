// ----------------------------------------------------------------------------
// cinchbias.va   output currents of the bias macro
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module cinchbias_output(sink, source, vdd, vss, range);
    inout  sink, source, vdd, vss;
    input  range;
    electrical sink, source, vdd, vss, range;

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

    // compliance knee, the voltage across the output that leaves 1/e short
    parameter real sink_knee    = 0.03 from (0:inf);
    parameter real source_knee  = 0.03 from (0:inf);

    real supply, select, across_sink, across_source;
    real nominal_sink, nominal_source;

    analog begin
        supply = V(vdd, vss);

        // RANGE is a CMOS level, so a narrow tanh picks the range
        select = 0.5 * (1.0 + tanh((V(range, vss) - 0.5 * supply) / 0.02));
        nominal_sink   = sink_20   + select * (sink_100   - sink_20);
        nominal_source = source_20 + select * (source_100 - source_20);

        across_sink   = max(V(sink, vss), 0.0);
        across_source = max(V(vdd, source), 0.0);

        I(sink, vss) <+ nominal_sink
            * (1.0 + sink_supply * (supply - vdd_nominal))
            * (1.0 + sink_conductance * (across_sink - v_hold))
            * (1.0 - exp(-across_sink / sink_knee));
        I(vdd, source) <+ nominal_source
            * (1.0 + source_supply * (supply - vdd_nominal))
            * (1.0 + source_conductance * (across_source - v_hold))
            * (1.0 - exp(-across_source / source_knee));
    end
endmodule
