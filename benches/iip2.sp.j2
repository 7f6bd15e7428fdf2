{% extends "mixer.sp.j2" %}
{% block stimulus %}
* two rf tones at -25 dBm each, IF 15 and 25 MHz, IM2 of the rf tones at 10 MHz
{% endblock %}
