{#- Kit MOSFETs and pins, wired to net labels -#}
{% macro header(generated) -%}
* {{ generated }}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{%- endmacro %}

{% macro ports(names, x=-280, y=-120) -%}
{% for name in names %}
C {devices/iopin.sym} {{ x }} {{ y + 40 * loop.index0 }} 0 1 {name=p{{ loop.index }} lab={{ name }}}
{% endfor %}
{%- endmacro %}

{% macro mos(kind, name, x, y, w, l, mult, drain, gate, source, body) -%}
{% set top, bottom = (source, drain) if kind == "pfet" else (drain, source) -%}
N {{ x - 20 }} {{ y }} {{ x - 60 }} {{ y }} {lab={{ gate }}}
N {{ x + 20 }} {{ y - 30 }} {{ x + 60 }} {{ y - 30 }} {lab={{ top }}}
N {{ x + 20 }} {{ y }} {{ x + 60 }} {{ y }} {lab={{ body }}}
N {{ x + 20 }} {{ y + 30 }} {{ x + 60 }} {{ y + 30 }} {lab={{ bottom }}}
C {sky130_fd_pr/{{ kind }}_01v8.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
L={{ l }}
W={{ w }}
nf=1
mult={{ mult | count }}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={{ kind }}_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x - 60 }} {{ y }} 0 0 {name=l{{ name }}g sig_type=std_logic lab={{ gate }}}
C {devices/lab_pin.sym} {{ x + 60 }} {{ y - 30 }} 0 1 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {devices/lab_pin.sym} {{ x + 60 }} {{ y }} 0 1 {name=l{{ name }}b sig_type=std_logic lab={{ body }}}
C {devices/lab_pin.sym} {{ x + 60 }} {{ y + 30 }} 0 1 {name=l{{ name }}s sig_type=std_logic lab={{ bottom }}}
{%- endmacro %}
