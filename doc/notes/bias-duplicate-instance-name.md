# Two bias devices named MCP8

## What we saw

While redrawing the bias cell with wires we found two instances named MCP8 in the pump reference:
the NMOS foot switch of its OTA (gate en, drain CP_foot) and the PMOS that pulls cp_gate to vdd
while en is low. The netlist therefore holds XMCP8 twice. The redraw keeps both names, so the
netlist compares one to one with the earlier drawing.

## Why it still simulates

ngspice stops on two devices of the same name in one subcircuit ("device already exists"), which
we checked with a small deck of two resistor subcircuits under one instance name. The bias cell
gets through only because the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits name their inner
device differently, so the flattened names still differ. Any change that makes both devices the
same type, and any tool that needs unique instance names, will fail on it.

## Fix

The PMOS pull-up is now MCP9. The netlist differs from the one before only in that instance's
name (a diff of build/xschem/bias.spice before and after). No bench was rerun for the rename alone.
