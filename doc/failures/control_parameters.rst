Deck parameters in the control section
======================================

In driver_loop, ``alter vsmp dc={vdd}`` inside ``.control`` stopped the run with "no such vector vdd". Braced parameters are expanded only in the netlist, not in control commands.

The loop bench orders its states so that every change drives a pin low (``alter ... dc=0``), and a pin that must be high keeps the {vdd} of its netlist source.
