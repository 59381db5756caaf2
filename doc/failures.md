# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulation at the corner named.

## PFD

- **Reset pulse of 750 ps (tt).** The first PFD used two six-NAND edge-triggered flip-flops
  with a NAND reset and a long-channel delay chain. Each gate of the kit takes 45 to 70 ps
  at these sizes, and the reset loop held six of them, so the pulse was five times the plan's
  150 ps. Fixed by a dynamic stage per input (precharged node, clocked pull-down, weak keeper
  on the output node) and a single OAI gate that forms reset from both complement outputs
  and the hold input. The pulse is now 152 ps at tt, 205 ps at slow and 114 ps at fast.
- **Complement output did not switch.** With a pass gate of 0.6/1.2 um driving the large
  output inverter, ``upb`` never crossed mid-rail for a 130 ps pulse. Fixed by a stronger
  stage output inverter and a 1/2 um pass gate; ``up`` and ``upb`` now overlap within 15 ps.

## Behavioural loop

- **Loop ran to the rail.** The behavioural PFD read its feedback input from a node with no
  driver, so only UP pulses reached the pump. Fixed by wiring the bridge to ``fb``; the loop
  then locks at vcp = 0.6 V within 1.2 us.
