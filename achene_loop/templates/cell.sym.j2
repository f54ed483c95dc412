v {xschem version=3.4.7 file_version=1.2 {{ note }}}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -{{ half_width }} -{{ half_height }} {{ half_width }} -{{ half_height }} {}
L 4 -{{ half_width }} {{ half_height }} {{ half_width }} {{ half_height }} {}
L 4 -{{ half_width }} -{{ half_height }} -{{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} -{{ half_height }} {{ half_width }} {{ half_height }} {}
{% for pin in pins -%}
L 4 {{ pin.x1 }} {{ pin.y }} {{ pin.x2 }} {{ pin.y }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.net }} dir=inout}
T {{ '{' }}{{ pin.net }}{{ '}' }} {{ pin.text_x }} {{ pin.y - 4 }} 0 {{ pin.text_flip }} 0.2 0.2 {}
{% endfor -%}
T {@symname} -{{ half_width - 10 }} -{{ half_height + 20 }} 0 0 0.3 0.3 {}
T {@name} -{{ half_width - 10 }} {{ half_height + 5 }} 0 0 0.2 0.2 {}
