# Bootstrapped switch drew current from the input

In the first bootstrap circuit the device that first pulls the PMOS gate (GP) low went to VSS, and it stayed on
for the whole tracking phase while another device tied GP to the boosted capacitor's bottom plate, which sits at
the input. The pair formed a path from the input to VSS: about 100 uA from each input, a 20 mV drop across the
200 Ohm source that depended on the input level, seen as a stage-1 gain error of 3 to 4% and a shift of the
held input at the comparators.

Fix: the first pull on GP goes to the capacitor's bottom plate instead of VSS. At the start of tracking that plate
is still at VSS, so the kick is the same; once it rises to the input, GP follows and no current flows. The input
current in tracking is now about 1 nA at ss_cold, and the gate still sits 1.45 to 1.51 V above the input.
