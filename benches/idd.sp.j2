{% extends "mixer.sp.j2" %}
{% block stimulus %}
* lo only, rf pins held at ground
{% endblock %}
