{#- Kit devices, cell instances and pins, wired to net labels -#}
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

{% macro mos(kind, name, x, y, w, l, mult, drain, gate, source, body, lvt=false) -%}
{% set top, bottom = (source, drain) if kind == "pfet" else (drain, source) -%}
{% set device = kind ~ "_01v8" ~ ("_lvt" if lvt else "") -%}
N {{ x - 20 }} {{ y }} {{ x - 60 }} {{ y }} {lab={{ gate }}}
N {{ x + 20 }} {{ y - 30 }} {{ x + 60 }} {{ y - 30 }} {lab={{ top }}}
N {{ x + 20 }} {{ y }} {{ x + 60 }} {{ y }} {lab={{ body }}}
N {{ x + 20 }} {{ y + 30 }} {{ x + 60 }} {{ y + 30 }} {lab={{ bottom }}}
C {sky130_fd_pr/{{ device }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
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
model={{ device }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x - 60 }} {{ y }} 0 0 {name=l{{ name }}g sig_type=std_logic lab={{ gate }}}
C {devices/lab_pin.sym} {{ x + 60 }} {{ y - 30 }} 0 1 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {devices/lab_pin.sym} {{ x + 60 }} {{ y }} 0 1 {name=l{{ name }}b sig_type=std_logic lab={{ body }}}
C {devices/lab_pin.sym} {{ x + 60 }} {{ y + 30 }} 0 1 {name=l{{ name }}s sig_type=std_logic lab={{ bottom }}}
{%- endmacro %}


{#- The kit symbol lists pin M before P, so M takes the first net of the netlist line -#}
{% macro resistor(name, x, y, length, first, second, body, width=0.35) -%}
{% set model = "res_xhigh_po_" ~ ("%.2f" | format(width) | replace(".", "p")) -%}
N {{ x }} {{ y + 30 }} {{ x }} {{ y + 60 }} {lab={{ first }}}
N {{ x }} {{ y - 30 }} {{ x }} {{ y - 60 }} {lab={{ second }}}
N {{ x - 20 }} {{ y }} {{ x - 60 }} {{ y }} {lab={{ body }}}
C {sky130_fd_pr/{{ model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
L={{ length }}
model={{ model }}
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} {{ x }} {{ y + 60 }} 3 0 {name=l{{ name }}f sig_type=std_logic lab={{ first }}}
C {devices/lab_pin.sym} {{ x }} {{ y - 60 }} 1 0 {name=l{{ name }}s sig_type=std_logic lab={{ second }}}
C {devices/lab_pin.sym} {{ x - 60 }} {{ y }} 0 0 {name=l{{ name }}b sig_type=std_logic lab={{ body }}}
{%- endmacro %}

{% macro instance(cell, name, x, y, nets) -%}
C {{ '{' }}{{ cell }}.sym{{ '}' }} {{ x }} {{ y }} 0 0 {name={{ name }}}
{%- for port, pin_x, pin_y, net in wired(cell, nets) +%}
{% set end = pin_x + (40 if pin_x > 0 else -40) %}
N {{ x + pin_x }} {{ y + pin_y }} {{ x + end }} {{ y + pin_y }} {lab={{ net }}}
C {devices/lab_pin.sym} {{ x + end }} {{ y + pin_y }} 0 {{ 1 if pin_x > 0 else 0 }} {name=l{{ name }}{{ port | lower }} sig_type=std_logic lab={{ net }}}
{%- endfor %}
{%- endmacro %}

{% macro title(text, x, y) -%}
T {{ '{' }}{{ text }}{{ '}' }} {{ x }} {{ y }} 0 0 0.4 0.4 {}
{%- endmacro %}
