v {xschem version=3.4.7 file_version=1.2 {{ note }}}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ title }}{{ '}' }} 0 -160 0 0 0.6 0.6 {}
{% for wire in wires -%}
N {{ wire.x1 }} {{ wire.y1 }} {{ wire.x2 }} {{ wire.y2 }} {lab={{ wire.net }}}
{% endfor -%}
{% for pin in pins -%}
C {iopin.sym} {{ pin.x }} {{ pin.y }} 0 0 {name=p{{ loop.index }} lab={{ pin.net }}}
{% endfor -%}
{% for label in labels -%}
C {lab_pin.sym} {{ label.x }} {{ label.y }} {{ label.rotation }} {{ label.flip }} {name=l{{ loop.index }} sig_type=std_logic lab={{ label.net }}}
{% endfor -%}
{% for device in devices -%}
C {{ '{' }}{{ device.symbol }}{{ '}' }} {{ device.x }} {{ device.y }} 0 0 {{ '{' }}{{ device.attributes }}{{ '}' }}
{% endfor -%}
