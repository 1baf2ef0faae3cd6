Comparison signs in the control block
=====================================

The first div bench wrote ``let swing = qlow < 0.1*v(vdd)[0]`` and
``while $fnow < 12.01e9``. ngspice stopped with "ambiguous output redirect"
and left the search figures unset.

In a .control block ``<`` and ``>`` redirect input and output, even inside an
expression. The bench uses ``lt`` and ``gt`` instead.
