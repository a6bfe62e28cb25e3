# Symbols

`hydrofilter.sym` is the symbol of the top level. It is written directly in xschem's file format, with no schematic behind it, because the subcircuit is `design/hydrofilter.spice`, which the deck includes. The inputs are on the left with ien and the trim bits below them, the outputs on the right, vdd at the top and vss at the bottom.

An instance netlists in the port order of `.subckt hydrofilter`:

```
x1 vdd vss inp inn outp outn ien trim0 trim1 trim2 trim3 hydrofilter
```

The symbol sets `spice_primitive=true` so that xschem writes only this line. Without it xschem looks for `hydrofilter.sch` and writes an empty `.subckt hydrofilter`, which would hide the real one.

To check the order after an edit, place the symbol in a small schematic with a `lab_pin` on every pin, netlist it with `xschem -n -x -q -o OUT -N check.spice check.sch`, and compare the instance line with the `.subckt` line.
