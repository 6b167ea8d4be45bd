# jaspulsetia

jaspulsetia is the photodiode transimpedance front end of the optical heart-rate channel of a wearable sensor chip on SKY130. It converts the photocurrent of an outside photodiode into VOUT = VCM + Iph * Rf with Rf near 100 kOhm, and drives the 2 pF sampling capacitor of an ADC. The channel sleeps between LED pulses, so its main figure is wake-up: from PWRUP to a reading settled within 4 mV in at most 5 us at every corner.

The circuit is hand-written SPICE on the kit's devices. Every device of a type is one unit (nfet_01v8 and pfet_01v8 at W = 2 um, L = 1 um, two fingers; res_high_po at w = 1.41 um, l = 41.5 um; cap_mim_m3_1 at 10 um x 10 um) and size comes only from multipliers. A SystemVerilog sequencer holds the fast-charge switch of the common-mode reference for a counted number of clocks and then raises READY. It acts in the ngspice run through d_cosim and Verilator.

```
  IBP_1U   PWRUP                                                      CLK
     |       |                                                         |
  +--v-------v--+  VBP VBPC   +-------------+                 +--------v--+
  |  JPT_BIAS   |------------>|   JPT_OTA   |                 |  jpt_seq  |---> READY
  +------+------+             |             |                 +-----+-----+
         | PWRUP_N            |  + VCM      |  VOUT                 |
  +------v------+    VCM      |             +------+---> ADC        | FASTCHG
  |   JPT_VCM   +------------>|  - VIN      |      |   switch       |
  | string and  |             +------^------+      |   and 2 pF     |
  | fast charge |<-------------------|-------------|----------------+
  +-------------+               VIN  +--[ JPT_FB ]-+
                                     |   Rf || Cf
                  photodiode: Iph || 15 pF || 100 MOhm to AVSS

  JPT_CORE = JPT_BIAS + JPT_OTA   JPT_TOP = JPT_CORE + JPT_VCM + JPT_FB   JPT_IP = JPT_TOP + jpt_seq
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 1.7 to 1.9 V, for every block and the sequencer |
| IBP_1U | input | 1 uA sourced by an outside PMOS mirror, gated outside while powered down |
| PWRUP | input | high powers the front end up, asynchronous to CLK |
| CLK | input | 8 MHz clock of the sequencer |
| VIN | input | photodiode cathode, held at VCM by the loop and at AVSS while powered down |
| VOUT | output | VCM + Iph * Rf, held at AVSS while powered down |
| VCM | output | AVDD/4 reference, at most 1 pF of outside load |
| READY | output | high once VOUT is settled, cleared at once by PWRUP low |

The ADC's sampling switch must close no later than PWRUP rises and may open to sample only after READY. Closing an empty 2 pF capacitor onto VOUT after READY would disturb the reading by far more than 4 mV.

## Use

Two commands do the whole set-up on a fresh machine:

```
make sim      # the whole circuit at typical: wake-up, READY and the reading
make check    # the tests and the sign-off of every configuration in signoff/
```

`make` builds the sequencer's d_cosim library and kit-cell netlist and the sizing tables under build/. `make tables` writes only the tables, and `make seq-bench`, `make seq-reset` and `make seq-flow` run the logic benches and the flow by hand. CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Tools

The project needs ngspice with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, the sky130A PDK under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of signoff/jaspulsetia.toml, which includes the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Documents

- doc/design_review.rst: the failing cases found in the plan and where each is covered.
- doc/sizing.md: the unit devices and operating points, from the gm/ID and delay tables.
- doc/vcm_fb.md: the common-mode reference and the feedback network.
- doc/sequencer.md: the wake-up sequencer, its views and its benches.
- doc/model.md: the Python model and its agreement with the transistors.
- doc/failures.md: design failures met on the way, with cause and fix.
