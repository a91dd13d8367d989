* control cells as the sizer draws them, on the control bench
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
{{ cells }}
{{ bench }}
