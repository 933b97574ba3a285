# Waveform inputs of the SOA checker tests, one for each ngspice ASCII raw
# file that soa.test writes under build/test/soa/waves.

soaWaveform cell_inside [soaPulse {inverter output 1.97 V above its ground} {v(a) v(vpwr) v(padp)} \
    {1 1.8 1.8} {1 1.8 1.97}]

soaWaveform cell_over [soaPulse {inverter output 1.99 V above its ground} {v(a) v(vpwr) v(padp)} \
    {1 1.8 1.8} {1 1.8 1.99}]

soaWaveform complex {
    title {small-signal plot with complex values} plot {AC Analysis} flags complex
    variables {{frequency frequency grid=3} {v(padp) voltage} {v(padn) voltage}}
    points {
        {1.000000000000000e+06,0.000000000000000e+00 1.000000000000000e+00,0.000000000000000e+00 5.000000000000000e-01,-1.000000000000000e-01}
        {1.000000000000000e+07,0.000000000000000e+00 9.000000000000000e-01,-2.000000000000000e-01 4.000000000000000e-01,-2.000000000000000e-01}
    }
}

soaWaveform core_gate {
    title {core gate on padn at 1 V} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(padn) voltage} {v(d) voltage}}
    points {
        {0 0 1 1}
        {1e-09 0 1 1}
    }
}

soaWaveform core_n_vds_inside [soaPulse {core nfet Vds 1.97 V held 0.3 ns} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {1.97 1 1.8 1.8 1.8}]

soaWaveform core_n_vds_over [soaPulse {core nfet Vds 1.99 V held 0.3 ns} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {1.99 1 1.8 1.8 1.8}]

soaWaveform core_p_vgs_inside [soaPulse {core pfet Vgs -1.97 V held 0.3 ns} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 0 0.9 1.8 1.8} {0 0 0.9 -0.17 1.8}]

soaWaveform core_p_vgs_over [soaPulse {core pfet Vgs -1.99 V held 0.3 ns} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 0 0.9 1.8 1.8} {0 0 0.9 -0.19 1.8}]

soaWaveform count_1 [soaPulse {xa Vds 2.5 V and xb Vgs 2.5 V} {v(padp) v(ga) v(padn) v(gb)} \
    {0 1.25 1.25 0} {2.5 1.25 1.25 2.5}]

soaWaveform count_2 [soaPulse {xa Vds 3 V and Vgs 2.5 V} {v(padp) v(ga) v(padn) v(gb)} \
    {0 0 0 0} {3 2.5 0 0}]

soaWaveform duration_015 [soaPulse {core nfet Vds 2.5 V for 0.15 ns} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {2.5 1 1.8 1.8 1.8} \
    {0 1e-09 1.01e-09 1.16e-09 1.17e-09 2e-09}]

soaWaveform duration_025 [soaPulse {core nfet Vds 2.5 V for 0.25 ns} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {2.5 1 1.8 1.8 1.8} \
    {0 1e-09 1.01e-09 1.26e-09 1.27e-09 2e-09}]

soaWaveform duration_split {
    title {core nfet Vds 2.5 V twice for 0.15 ns with a dip between} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(gn) voltage} {v(padn) voltage} {v(gp) voltage} {v(vp) voltage}}
    points {
        {0 0 1 1.8 1.8 1.8}
        {1e-09 0 1 1.8 1.8 1.8}
        {1.01e-09 2.5 1 1.8 1.8 1.8}
        {1.16e-09 2.5 1 1.8 1.8 1.8}
        {1.17e-09 1.5 1 1.8 1.8 1.8}
        {1.18e-09 1.5 1 1.8 1.8 1.8}
        {1.19e-09 2.5 1 1.8 1.8 1.8}
        {1.34e-09 2.5 1 1.8 1.8 1.8}
        {1.35e-09 0 1 1.8 1.8 1.8}
        {2e-09 0 1 1.8 1.8 1.8}
    }
}

soaWaveform flat_top [soaPulse {core nfet Vds 2 V on a short top between 0.2 ns edges} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {2 1 1.8 1.8 1.8} \
    {0 1e-09 1.2e-09 1.25e-09 1.45e-09 2e-09}]

soaWaveform forward_devices_ab {
    title {first body 0.5 V above the pad, second 0.3 V} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(ba) voltage} {v(bb) voltage}}
    points {
        {0 0 0.5 0.3}
        {1e-09 0 0.5 0.3}
    }
}

soaWaveform forward_devices_ba {
    title {first body 0.3 V above the pad, second 0.5 V} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(ba) voltage} {v(bb) voltage}}
    points {
        {0 0 0.3 0.5}
        {1e-09 0 0.3 0.5}
    }
}

soaWaveform forward_low {
    title {bodies 0.3 V and 0.2 V above the pad} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(ba) voltage} {v(bb) voltage}}
    points {
        {0 0 0.3 0.2}
        {1e-09 0 0.3 0.2}
    }
}

soaWaveform garbled_cut [soaCut [soaPulse {values cut off in the middle of a point} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {1.99 1 1.8 1.8 1.8}] 3 2]

soaWaveform garbled_number [soaSet [soaPulse {a malformed number} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {1.99 1 1.8 1.8 1.8}] 3 1 1.9.9]

soaWaveform garbled_points [dict replace [soaPulse {one point more than the header says} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {1.99 1 1.8 1.8 1.8}] count 5]

soaWaveform garbled_value [soaSet [soaPulse {a value that is not a number} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1 1.8 1.8 1.8} {1.99 1 1.8 1.8 1.8}] 3 1 nan]

soaWaveform gate_inside [soaPulse {thick nfet gate on padp at 5.49 V held 0.2 ns} {v(padp) v(dn) v(padn) v(dp) v(vp)} \
    {0 2.75 3.3 3.3 3.3} {5.49 2.75 3.3 3.3 3.3} \
    {0 1e-09 1.01e-09 1.21e-09 1.22e-09 2e-09}]

soaWaveform gate_over [soaPulse {thick nfet gate on padp at 5.51 V held 0.2 ns} {v(padp) v(dn) v(padn) v(dp) v(vp)} \
    {0 2.75 3.3 3.3 3.3} {5.51 2.75 3.3 3.3 3.3} \
    {0 1e-09 1.01e-09 1.21e-09 1.22e-09 2e-09}]

soaWaveform gate_short [soaPulse {thick nfet gate on padp at 5.51 V held 0.19 ns} {v(padp) v(dn) v(padn) v(dp) v(vp)} \
    {0 2.75 3.3 3.3 3.3} {5.51 2.75 3.3 3.3 3.3} \
    {0 1e-09 1.01e-09 1.2e-09 1.21e-09 2e-09}]

soaWaveform mixed {
    title {padp 0.5 V and padn 0.8 V below ground} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(padn) voltage} {v(g) voltage} {v(d) voltage}}
    points {
        {0 -0.5 -0.8 0 0}
        {1e-09 -0.5 -0.8 0 0}
    }
}

soaWaveform nested [soaPulse {inner node of the nested device pulled below ground} {v(padp) v(padn) v(vss) v(mid) v(xleg.mid) v(xdut.mid) v(xdut.xleg.mid)} \
    {0 0 0 0 0 0 0} {1.5 0 0 0 0 0 -0.6}]

soaWaveform nested_missing [soaPulse {inner node of the nested device not saved} {v(padp) v(padn) v(vss) v(mid) v(xleg.mid) v(xdut.mid)} \
    {0 0 0 0 0 0} {1.5 0 0 0 0 0}]

soaWaveform op_only {
    title {operating point only} plot {Operating Point} flags real
    variables {{v(padp) voltage} {v(gn) voltage} {v(padn) voltage} {v(gp) voltage} {v(vp) voltage}}
    points {
        {0 0 1.8 1.8 1.8}
    }
}

soaWaveform padn_deeper {
    title {padp 0.3 V and padn 0.5 V below ground} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(padn) voltage}}
    points {
        {0 -0.3 -0.5}
        {1e-09 -0.3 -0.5}
    }
}

soaWaveform padp_deeper {
    title {padp 0.5 V and padn 0.3 V below ground} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(padn) voltage}}
    points {
        {0 -0.5 -0.3}
        {1e-09 -0.5 -0.3}
    }
}

soaWaveform pieces {
    title {pad pieces and a bias piece below ground} plot {Transient Analysis} flags real
    variables {{time time} {v(vss) voltage} {v(xdut.pad_p__1) voltage} {v(xdut.pad_n__1) voltage} {v(xdut.bias__1) voltage}}
    points {
        {0 0 -0.4 -0.2 -0.7}
        {1e-09 0 -0.4 -0.2 -0.7}
    }
}

soaWaveform plots {
    title {operating point first} plot {Operating Point} flags real
    variables {{v(padp) voltage} {v(gn) voltage} {v(padn) voltage} {v(gp) voltage} {v(vp) voltage}}
    points {
        {0 0 1.8 1.8 1.8}
    }
} {
    title {quiet transient} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(gn) voltage} {v(padn) voltage} {v(gp) voltage} {v(vp) voltage}}
    points {
        {0 0 0 1.8 1.8 1.8}
        {1e-09 0 0 1.8 1.8 1.8}
        {1.01e-09 0 0 1.8 1.8 1.8}
        {1.31e-09 0 0 1.8 1.8 1.8}
        {1.32e-09 0 0 1.8 1.8 1.8}
        {2e-09 0 0 1.8 1.8 1.8}
    }
} {
    title {transient with a stress} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(gn) voltage} {v(padn) voltage} {v(gp) voltage} {v(vp) voltage}}
    points {
        {0 0 1 1.8 1.8 1.8}
        {1e-09 0 1 1.8 1.8 1.8}
        {1.01e-09 1.99 1 1.8 1.8 1.8}
        {1.31e-09 1.99 1 1.8 1.8 1.8}
        {1.32e-09 0 1 1.8 1.8 1.8}
        {2e-09 0 1 1.8 1.8 1.8}
    }
}

soaWaveform pmos_forward {
    title {pad 0.5 V above the n-well} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(s) voltage} {v(nw) voltage}}
    points {
        {0 3.8 3.3 3.3}
        {1e-09 3.8 3.3 3.3}
    }
}

soaWaveform pmos_reverse {
    title {pad and source at ground, n-well at 3.3 V} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(s) voltage} {v(nw) voltage}}
    points {
        {0 0 0 3.3}
        {1e-09 0 0 3.3}
    }
}

soaWaveform slow_edges [soaPulse {core nfet Vds 3 V with 0.3 ns edges, 0.1 ns between the top points} {v(padp) v(gn) v(padn) v(gp) v(vp)} \
    {0 1.5 1.8 1.8 1.8} {3 1.5 1.8 1.8 1.8} \
    {0 1e-09 1.3e-09 1.4e-09 1.7e-09 2e-09}]

soaWaveform spike {
    title {core nfet Vds 3 V at one point 10 ps from its neighbours} plot {Transient Analysis} flags real
    variables {{time time} {v(padp) voltage} {v(gn) voltage} {v(padn) voltage} {v(gp) voltage} {v(vp) voltage}}
    points {
        {0 0 1 1.8 1.8 1.8}
        {9.8e-10 0 1 1.8 1.8 1.8}
        {9.9e-10 0 1 1.8 1.8 1.8}
        {1e-09 3 1 1.8 1.8 1.8}
        {1.01e-09 0 1 1.8 1.8 1.8}
        {1.02e-09 0 1 1.8 1.8 1.8}
        {2e-09 0 1 1.8 1.8 1.8}
    }
}

soaWaveform syntax [soaPulse {both pads 2.5 V held 0.3 ns} {v(padp) v(padn) v(gate)} \
    {0 0 1} {2.5 2.5 1}]

soaWaveform thick_n_vds_6v [soaPulse {thick nfet Vds 6 V held 0.3 ns with the gate midway} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {0 3 0 0 0 0 6} {6 3 0 0 0 0 6}]

soaWaveform thick_n_vds_inside [soaPulse {thick nfet Vds 10.49 V held 0.3 ns} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {0 5.25 0 0 0 0 6} {10.49 5.25 0 0 0 0 6}]

soaWaveform thick_n_vds_over [soaPulse {thick nfet Vds 10.51 V held 0.3 ns} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {0 5.25 0 0 0 0 6} {10.51 5.25 0 0 0 0 6}]

soaWaveform thick_n_vgs_inside [soaPulse {thick nfet Vgs 5.49 V held 0.3 ns} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {2.75 0 0 0 0 0 6} {2.75 5.49 0 0 0 0 6}]

soaWaveform thick_n_vgs_over [soaPulse {thick nfet Vgs 5.51 V held 0.3 ns} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {2.75 0 0 0 0 0 6} {2.75 5.51 0 0 0 0 6}]

soaWaveform thick_p_vgd_inside [soaPulse {thick pfet Vgd -5.49 V held 0.3 ns} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {0 0 0 0 0 2.75 6} {0 0 0 5.49 0 2.75 6}]

soaWaveform thick_p_vgd_over [soaPulse {thick pfet Vgd -5.51 V held 0.3 ns} {v(padp) v(gn) v(sn) v(padn) v(gp) v(sp) v(bp)} \
    {0 0 0 0 0 2.75 6} {0 0 0 5.51 0 2.75 6}]
