* noise of each element, its nets held at the operating point
.option num_threads=1

{% for circuit in circuits %}
{% set e = circuit.element %}
* {{ e.name }}, noise current read at its first net through a unity transresistance
{% for volts in circuit.held %}
VE{{ circuit.index }}_{{ loop.index0 }} e{{ circuit.index }}_{{ loop.index0 }}{{ '_held' if loop.first else '' }} 0 dc {{ volts }}{{ ' ac 1' if loop.first else '' }}
{% endfor %}
VSENSE{{ circuit.index }} e{{ circuit.index }}_0_held e{{ circuit.index }}_0 dc 0
HOUT{{ circuit.index }} out{{ circuit.index }} 0 VSENSE{{ circuit.index }} 1
X{{ e.name }} {% for net in e.nets %}e{{ circuit.index }}_{{ loop.index0 }} {% endfor %}{{ e.tail }}

{% endfor %}
.control
{% for run in runs %}
{% if run.gate is not none %}
alter VE{{ run.index }}_1 dc = {{ run.gate }}
{% endif %}
noise v(out{{ run.index }}) VE{{ run.index }}_0 lin {{ points }} {{ low }} {{ high }}
setplot noise{{ 2 * loop.index0 + 1 }}
wrdata {{ run.file }} onoise_spectrum
{% endfor %}
.endc
.end
