Design review cases
===================

Cases from a second reading of the plan. Each held for the plan as written. None could be simulated yet, because the parts they concern are not built; each rule below belongs to the part's description, and each case stands on the pending list until its part is built and the case is run.

1. Corners after a change
-------------------------

``make corners`` runs the four corners that CI leaves out, but nothing makes it run again when a cell is added or redrawn. A cell that works at 27 and 125 °C and fails at ss, 3.0 V, -40 °C, where the thick-oxide thresholds are highest, could then be released. Rule: a release is cut only after ``make corners`` passes on the release commit with every cell in its configuration, and the corner rows return to the pending list whenever a cell or the synthesiser changes.

2. EXA and AXA3 inputs
----------------------

The plan restores only the outputs of the XNOR adders. Where an input port drives the source of a pass transistor, that port's driver charges an internal node, and a Liberty arc measured from an ideal source can't show the delay this adds in a block. Rule: every input of EXA and AXA3 reaches transistor gates only, with inverters ahead of the pass network, and the added devices are reported with the reason.

3. The block's exhaustive run
-----------------------------

The extracted simulation of the routed block is the only proof that the block works after routing, and the plan only lists vectors where the runs disagree. Rule: the run compares every output of the block, the second chain's too once it exists, at every vector and both corners, and fails on any difference, any level between the rails and any missing vector.

``make exhaustive`` now follows this rule for the block as built, with its one chain: it reads all five outputs at every vector in Icarus Verilog and at both CI corners in ngspice, and fails on any difference, any level more than 10 % of VDD from a rail and any missing vector. Tests in ``tests/block/test_transient.py`` and ``tests/block/test_cli.py`` cover the level band, a short waveform and a run that differs. The second chain's outputs join the run when that chain is added.
