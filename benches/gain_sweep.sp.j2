{% extends "mixer.sp.j2" %}
{% block stimulus %}
* one rf tone at -30 dBm, stepped across the band and beyond by benches/gain_sweep.py
{% endblock %}
