{#- strip_load.j2 : what hangs on each strip, for every bench that holds a strip -#}
{%- macro strip_load(strips, capacitor, resistor, control=True) -%}
{%- for s in strips %}
Xsl{{ s }}   rf_{{ s }}   l{{ s }}     0      series_line
{%- endfor %}
{%- for s in strips %}
Xl{{ s }}    l{{ s }}     vctl   0      rtps_load
{%- endfor %}
{%- if control %}

* Control DAC, V(feed) - V_GS clipped at 0 V and at the supply
Vgs    vgs    0      dc 0
Bctl   vctl   0      v = max(0, min({vdd}, v(feed) - v(vgs)))
{%- endif %}

* Feed stubs
{%- if control %}
Vfeed  feed   0      dc {vdd}
{%- endif %}
{%- for s in strips %}
Xf{{ s }}    rf_{{ s }}   f{{ s }}     0      feed_stub_{{ s[0] }}
{%- endfor %}
{%- for s in strips %}
{{- cold_end(s, capacitor, resistor) }}
{%- endfor %}
{%- endmacro %}

{#- the cold end of feed stub S: its cap_cmim to ground and its resistor to the feed node -#}
{%- macro cold_end(s, capacitor, resistor) %}
XCf{{ s }}   f{{ s }}     0      cap_cmim w={{ capacitor.width_um | um }} l={{ capacitor.length_um | um }} m=1
XRf{{ s }}   f{{ s }}     feed   0      {{ resistor.device }} w={{ resistor.width_um | um }} l={{ resistor.length_um | um }} b=0 m=1
{%- endmacro %}

{#- the OBT lines from STRIPS to COLS, their far ends with the switches' gate at node enb, and the pair -#}
{%- macro obt_off(strips, cols, obt) -%}
{{ obt_lines(strips, cols, obt) }}
{%- set p = strips[0] %}
XQ1{{ p }}   {{ cols[0] }}  {{ cols[1] }}  pe{{ p }}    0      npn13G2 Nx={{ obt.emitters }}
XQ2{{ p }}   {{ cols[1] }}  {{ cols[0] }}  pe{{ p }}    0      npn13G2 Nx={{ obt.emitters }}
XMt{{ p }}   pe{{ p }}    0      0      0      sg13_lv_nmos w=10u l=0.5u ng=2
{%- endmacro %}


{#- the far end of each OBT line, cap_cmim from its col to NODE{s} and the switch from there to
    gnd with its gate at GATE (a node, or 0 when en releases it); none when FAR is none -#}
{%- macro far_ends(strips, cols, node, gate, far) %}
{%- if far %}
{%- for s in strips %}
XCe{{ s }}   {{ cols[loop.index0] }}  {{ node }}{{ s }}     cap_cmim w={{ far.capacitor_width_um | um }} l={{ far.capacitor_length_um | um }} m=1
XMe{{ s }}   {{ node }}{{ s }}     {{ gate }}    0      0      sg13_lv_nmos w={{ far.switch_width_um | um }} l={{ far.switch_length_um | um }} ng={{ far.switch_fingers }}
XRe{{ s }}   {{ node }}{{ s }}     0      0      rppd w={{ far.bias_width_um | um }} l={{ far.bias_length_um | um }} b=0 m=1
{%- endfor %}
{%- endif %}
{%- endmacro %}


{#- each strip's OBT line to its col and its far end with the switch's gate at node enb -#}
{%- macro obt_lines(strips, cols, obt) -%}
{%- for s in strips %}
Xo{{ s }}    rf_{{ s }}   {{ cols[loop.index0] }}  0      obt_line_{{ s[0] }}
{%- endfor %}
{{- far_ends(strips, cols, "e", "enb", obt.far_end) }}
{%- endmacro %}
