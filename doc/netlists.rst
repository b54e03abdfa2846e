Netlist conventions
===================

Every block of the slice is a hand-written ngspice subcircuit in ``cells/``, one
``.subckt`` a file, named as its file. Leaf blocks are listed in the signoff
configuration. Parents (``ctle``, ``slicer_bank``, ``rx_slice``) are included by the benches, so a
listed parent never hides its children.

Devices
-------

Transistors are the ASAP7 BSIM-CMG models, instantiated as ``N`` elements with
``l=20n`` and a fin count. Each device carries the junction area and perimeter of
its source and drain, estimated as one fin pitch square a fin:

=============== ============================ =====================
Parameter       Value a fin                  Example, ``nfin=8``
=============== ============================ =====================
``asej, adej``  27 nm × 27 nm = 729e-18 m²   ``{8*729e-18}``
``psej, pdej``  2 × 27 nm = 54 nm             ``{8*54e-9}``
=============== ============================ =====================

The kit's model cards leave the junction capacitances at the model's defaults
(0.5 fF/µm² and 0.5 fF/µm of sidewall), so these areas add about 27 aF a fin on
each source and drain.

Resistors and capacitors are ideal elements that follow the corner's spread:
``{R*rfac}`` and ``{C*cfac}``. No ideal source, switch, delay or amplifier is
placed inside a block or between blocks. Supplies are ``vdd`` and ``vss``.

Wire loads
----------

A block loads every net that it drives, and every internal net, with a capacitor
to ``vss`` of ``{0.15f*wire*cfac}``. Inputs are loaded by the block that drives
them. The long nets of ``rx_slice`` and ``slicer_bank`` carry their length at
0.2 fF/µm, placed by the parent beside the local load of their driver:

====================== ===================
Net                    Load
====================== ===================
CTLE output bus        6 fF a side
each clock phase       3 fF
each demux output      2 fF
tap net, hops 0→1, 2→3 1.5 fF
tap net, hops 1→2, 3→0 3 fF
DFE tap bias vtap      6 fF
====================== ===================

``wire`` is 1 for the design and 2 for the study with doubled loads, which stands
in for layout. A bench sets ``.param wire=1`` ahead of the corner's header, so
``--at wire=2`` overrides it.

Mismatch
--------

Matched devices take a threshold offset through a subcircuit parameter passed to
``delvtrand``, zero by default (``.subckt slicer ... dvt_in_p=0``). Benches draw
the offsets from fixed seeds with σ(Vt) = 25 mV/√nfin.
