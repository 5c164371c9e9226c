# semper-cycle

semper-cycle is an 8-bit cyclic RSD (redundant signed digit) analog-to-digital converter on SKY130 for the
telemetry channel of a power-management chip. It converts at 500 kS/s in fast mode or 62.5 kS/s in slow
mode, from a 1.62 to 1.98 V supply and from -40 to 125 C. One OTA and two pairs of MIM capacitors resolve
one digit a bit period. Two StrongARM comparators at vmid +- Vref/4 decide seven ternary digits, so
their offsets fall in the redundancy, and a last binary decision at vmid gives the eighth bit. The input
spans 0.35 to 1.05 V around a 0.7 V midpoint.

```
                     vrefp  vmid  vrefn                 vqp   vqn/vmid
                       |     |     |                     |       |
 vin --[in switches]--+  doubler core  +--- vout ---[mux]--+-> comparator high --+
                      |  pairs A and B |              ^    +-> comparator low  --+
                      |  OTA, 21 TGs   |   vin -------+                          |
                      +-------+--------+                                        v
 ibias --> bias bank --vbias--+                     phases, strobe   controller (SystemVerilog)
              ^ fast                                <-------------   clk, rst_n, mode in
              +--------------------------------------------------   code[7:0], valid out
```

## Results

Every figure below is from the transistor schematic (leaf cells netlisted from xschem, junction areas
and estimated wire loads included) in ngspice with the controller in Icarus through d_cosim. None is
from an extracted layout yet, and the model is not built yet.

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, installed on the design machines at /opt/signoff,
with ngspice 45, xschem, Icarus Verilog 13 and the sky130A kit under `$PDK_ROOT`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the leaf netlists and the controller, and converts the sixteen levels at tt, printing the codes |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests and `signoff run` on signoff/semper_cycle.toml, and prints signoff/pending |

Other targets: `make technique` (the converter with vqp and vqn displaced by +50 mV and by -50 mV),
`make unit` (tests of the measurement code).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cap_array, tgate, comparator, bias_bank |
| spice/ | core.spice and semper_cycle.spice, the levels above the leaves |
| rtl/ | controller.sv |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | semper_cycle.toml, the specification's limits, the open items |
| tests/ | unit tests of the measurement code, with their cases |
| doc/ | design review findings, design failure notes |
