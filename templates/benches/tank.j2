{#- tank.j2 : the test-mode tank and the pair alone, for the OBT benches -#}
{%- from "benches/strip_load.j2" import strip_load, far_ends %}

{#- the RTPS in test mode seen from col_a and col_b, without the pair -#}
{%- macro tank(obt, dc_block, stub_capacitor, stub_resistor, side_current_a) %}
* Ports open beyond the DC blocks; 1 Gohm gives each an operating point
XCin   p1     rf_in  cap_cmim w={{ dc_block.width_um | um }} l={{ dc_block.length_um | um }} m=1
XCout  p4     rf_out cap_cmim w={{ dc_block.width_um | um }} l={{ dc_block.length_um | um }} m=1
Rin    rf_in  0      1e9
Rout   rf_out 0      1e9

* vga_trim's test state at rf_out, modelled until vga_trim is drawn
XCv    rf_out vin    cap_cmim w={{ obt.vga_test_state.capacitor_width_um | um }} l={{ obt.vga_test_state.capacitor_length_um | um }} m=1
XQv    vcc    vin    0      0      npn13G2 Nx={{ obt.vga_test_state.emitters }}
XRv    vin    0      0      rppd w={{ obt.vga_test_state.bias_width_um | um }} l={{ obt.vga_test_state.bias_length_um | um }} b=0 m=1
Vcc    vcc    0      dc {vdd}

Xcpl   p1     rf_b   rf_a   p4    0   coupler

* Loads on the through (rf_a) and coupled (rf_b) strips
{{- strip_load(["a", "b"], stub_capacitor, stub_resistor) }}

* OBT lines and their far ends, released as en gives them in test mode
{%- for s in ["a", "b"] %}
Xo{{ s }}    rf_{{ s }}   col_{{ s }}  0      obt_line_{{ s[0] }}
{%- endfor %}
{{- far_ends(["a", "b"], ["col_a", "col_b"], "s", "0", obt.far_end) }}

* The pair's test-mode current, half the tail each side
{%- for s in ["a", "b"] %}
Id{{ s }}    col_{{ s }}  0      dc {{ side_current_a | g }}
{%- endfor %}
{%- endmacro %}

{#- the cross-coupled pair alone, its collectors held at V_RF -#}
{%- macro pair(emitters, tail_current_a, vrf) %}
* Pair alone, collectors and bases held at V_RF, driven differentially
XQpa   pa     pb     ce     0      npn13G2 Nx={{ emitters }}
XQpb   pb     pa     ce     0      npn13G2 Nx={{ emitters }}
Vpa    pa     0      dc {{ vrf | g }} ac 0.5
Vpb    pb     0      dc {{ vrf | g }} ac 0.5 180
Itail  ce     0      dc {{ tail_current_a | g }}
{%- endmacro %}
