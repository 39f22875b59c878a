* gm/ID sweep of nfet_g5v0d10v5 and pfet_g5v0d10v5, {{ kit }} corner {{ corner }}
* ---------------------------------------------------------------------------
* sweep.sp.j2  Deck template of the gm/ID table sweep
* ---------------------------------------------------------------------------

.lib {{ library }} {{ corner }}

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* The pfet terminals mirror the nfet ones through unity-gain sources, so one
* nested dc sweep covers both devices (VGS, VDS < 0 and bulk above source).
vg  gn  0   dc 0 ac 1
vd  dn  0   dc 0
vbn bn  0   dc 0
vbp bp  0   dc 0
egp gp  0   gn 0 -1
edp dp  0   dn 0 -1

* drain current sense for noise
vsn dn  dns dc 0
vsp dp  dps dc 0
hn  out mid vsn 1
hp  mid 0   vsp 1

* ---------------------------------------------------------------------------
* Devices
* ---------------------------------------------------------------------------

{% set geometry = "ad=%g as=%g pd=%g ps=%g" | format(area, area, perimeter, perimeter) -%}
{% for length in lengths -%}
xn{{ loop.index0 }} dns gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w={{ "%g" | format(width) }} l={{ "%g" | format(length) }} nf={{ fingers }} {{ geometry }}
xp{{ loop.index0 }} dps gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w={{ "%g" | format(width) }} l={{ "%g" | format(length) }} nf={{ fingers }} {{ geometry }}
{% endfor %}
* switches at one level, gate at a rail
* The on-conductance is taken as the current through a small step across the
* switch, because ngspice's gds at VDS = 0 differs from it by a few percent.
vlev  lev  0    dc 0
vrail rail 0    dc 3.3
vstepn ldn lev dc {{ switch_step }}
vstepp ldp lev dc {{ switch_step }}
xnon  ldn rail lev 0    sky130_fd_pr__nfet_g5v0d10v5 w={{ "%g" | format(width) }} l={{ "%g" | format(switch_length) }} nf=1 {{ geometry }}
xpon  ldp 0    lev rail sky130_fd_pr__pfet_g5v0d10v5 w={{ "%g" | format(width) }} l={{ "%g" | format(switch_length) }} nf=1 {{ geometry }}
xnoff lev 0    lev 0    sky130_fd_pr__nfet_g5v0d10v5 w={{ "%g" | format(width) }} l={{ "%g" | format(switch_length) }} nf=1 {{ geometry }}
xpoff lev rail lev rail sky130_fd_pr__pfet_g5v0d10v5 w={{ "%g" | format(width) }} l={{ "%g" | format(switch_length) }} nf=1 {{ geometry }}
* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
set sqrnoise
{% for temp in temperatures %}{% set t = loop.index0 %}
* {{ temp }} C
option temp={{ temp }}
delete all
save v(gn) v(dn) {{ saves | join(" ") }}
{% for bias in vsb %}
alter vbn dc={{ -bias }}
alter vbp dc={{ bias }}
dc vg {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} vd {{ vds.start }} {{ vds.stop }} {{ vds.step }}
write dc_{{ t }}_{{ loop.index0 }}.raw
destroy all
{% endfor %}
delete all
save v(lev) i(vstepn) i(vstepp) {{ switch_saves | join(" ") }}
dc vlev {{ level.start }} {{ level.stop }} {{ level.step }}
write switch_{{ t }}.raw
destroy all
{% if noise %}
* noise, one analysis a bias point
* The dc save list must be deleted first, because ngspice evaluates every saved
* operating-point vector at each noise point, which makes a point 5x slower.
delete all
save {{ noise_vectors | join(" ") }}
set wr_singlescale
set wr_vecnames
set appendwrite
{% for bias in noise_vsb %}
alter vbn dc={{ -bias }}
alter vbp dc={{ bias }}
let j = 0
while j < {{ noise_vds.count }}
let w = {{ noise_vds.start }} + j * {{ noise_vds.step }}
alter vd dc = $&w
let k = 0
while k < {{ vgs.count }}
let v = {{ vgs.start }} + k * {{ vgs.step }}
alter vg dc = $&v
noise v(out) vg lin 1 {{ noise_frequencies[0] }} {{ noise_frequencies[0] }} 1
wrdata noise_{{ t }}.txt {{ noise_vectors | join(" ") }}
destroy all
let k = k + 1
end
let j = j + 1
end
{% endfor %}

* flicker exponent, from one bias point at two frequencies
alter vbn dc=0
alter vbp dc=0
alter vd dc={{ exponent_bias }}
alter vg dc={{ exponent_bias }}
{% for frequency in noise_frequencies %}
noise v(out) vg lin 1 {{ frequency }} {{ frequency }} 1
wrdata flicker_{{ t }}.txt {{ noise_vectors | join(" ") }}
destroy all
{% endfor %}
unset appendwrite
{% endif %}
{% endfor %}
echo {{ done_marker }}
quit
.endc

.end
