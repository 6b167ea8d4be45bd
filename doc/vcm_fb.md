# Common-mode reference and feedback network

JPT_VCM and JPT_FB hold most of the passives of the front end. Both are built from the project's res_high_po unit (w = 1.41 um, l = 41.5 um, 9.84 kOhm at tt) and cap_mim_m3_1 unit (10 um x 10 um, about 0.2 pF), with unit transistors as switches. Both blocks stay schematic.

## JPT_VCM

VCM is the tap of a 12-unit res_high_po string, nine units above and three below, so it sits at AVDD/4. The string is switched at both ends and decoupled by C_VCM, 60 MIM units from VCM to AVSS.

- The top switch (PMOS, gate PWRUP_N) has three units and the bottom switch (NMOS, gate PWRUP) has two. Their on-resistance (3.0 and 1.05 kOhm at tt) keeps the 9 to 3 ratio of the sections, and VCM lands at 0.450 V at tt.
- The Thevenin resistance at VCM is 22.9 kOhm at tt. With C_VCM (12.4 pF at tt, 10.7 pF with low passives) and the 1 pF outside load, the slow time constant is 0.31 us.
- A fast divider of eight string copies in parallel (eight units per resistor position, 24 and 16 switch units) is powered only while FASTCHG is high. A one-unit NMOS switch connects its tap FAST_MID to VCM.
- FASTCHG_N for the fast divider's PMOS switch is made by a unit inverter on AVDD.
- While PWRUP is low, both string switches are off and a unit NMOS (gate PWRUP_N) holds VCM at AVSS, so every wake-up starts from 0 V.
- A second one-unit NMOS switch (gate FASTCHG) takes VIN from its power-down clamp at AVSS to FAST_MID for the fast-charge window. Without it the loop charged the 15 pF photodiode from AVSS to VCM through Rf, with VOUT on the rail, and that took most of the wake-up.

Because the fast divider is an exact scaled copy of the string, switches included, FAST_MID and the final VCM agree at every corner. When FASTCHG falls the only disturbance is the charge injected by the fast-charge switch, which pulls VCM down by about 0.5 mV and decays with the slow time constant.

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | string, inverter and switch bodies |
| PWRUP | input | high enables the string |
| PWRUP_N | input | complement of PWRUP from JPT_BIAS, high holds VCM at AVSS |
| FASTCHG | input | high connects C_VCM to the fast divider, from the sequencer |
| VCM | output | AVDD/4 to the OTA's non-inverting gate, at most 1 pF of outside load |
| VIN | inout | photodiode node, taken to FAST_MID while FASTCHG is high |

### Noise

The string's thermal noise reaches VCM almost unfiltered at 10 kHz, because the C_VCM pole lies near 520 kHz at tt. Filtering it at 10 kHz would take several hundred pF, and a lower string resistance would exceed the 15 uA current budget. VCM noise is therefore close to the thermal noise of the Thevenin resistance, with a small flicker part from the switches.

| Corner | VCM noise at 10 kHz (nV/rtHz) |
|---|---|
| tt | 19.5 |
| ss_hot | 23.2 |
| ss_hot_lowrc | 20.3 |
| ff_hot | 23.1 |

At ss_hot_lowrc this is 0.3 nV/rtHz above the 20 nV/rtHz line of the architecture's noise budget. Referred to the input it adds 0.23 pA/rtHz, which leaves the budget total unchanged at two digits.

### Power-down

With PWRUP and FASTCHG low, every path from AVDD to AVSS has at least one off unit in series. The block draws 0.07 nA at ff_hot (the testbench's PWRUP_N inverter included), and VCM stays at AVSS.

## JPT_FB

Rf is ten res_high_po units in series with their bodies on AVSS, and Cf is 15 MIM units across it.

- Rf is 98.4 kOhm at tt. Over the corners and crossings it spans 82.2 kOhm (ss, low passives, 0 C) to 116.5 kOhm (ff, high passives, 85 C). The unit was chosen so that this spread sits centred between the 80 and 120 kOhm limits of the product specification's transimpedance row, which leaves 2.7 % and 3.0 % at the two ends.
- Cf is 3.07 pF at tt, 3.49 pF with high passives and 2.68 pF with low passives. The loop has its least phase margin with low passives at 85 C, and the design review of the architecture found 52 to 54 degrees there with Cf at 2.5 pF. Fourteen units would give 2.50 pF at that corner, so we use fifteen.
- The RC corner of the network is 1/(2 pi Rf Cf), which is 395 kHz at ss_hot with both passives high.

No wire estimate is placed at VIN. The photodiode's 15 pF dominates that node, and a routing estimate of tens of fF changes neither the loop nor the noise.

| Port | Direction | Description |
|---|---|---|
| VIN | inout | OTA inverting input and photodiode cathode |
| VOUT | inout | OTA output |
| AVSS | supply | res_high_po body |

## Results

Every figure below comes from the schematic, simulated in standalone decks of the block with the PDK's continuous models. The tt figures are from the wake-up bench at 1.8 V and 27 C. The other rows rerun the same bench at each corner and crossing. None of them includes the OTA, whose input loads VCM only capacitively.

### VCM wake-up

PWRUP rises at 0.1 us with a 2 ns edge, FASTCHG is high from 0.1 us to 1.3 us, and VCM carries 1 pF. PWRUP_N comes from an inverter of unit devices. Settling is the last time VCM leaves a 1 mV band around its final value, searched back from the end of the 4 us run. AVDD current is averaged over the last 0.5 us (awake) and from 0.6 us to 1.25 us (fast charge).

| Corner | VCM (V) | Within 1 mV after PWRUP (us) | Step at FASTCHG fall (mV) | Error 1.75 us after PWRUP (mV) | AVDD awake (uA) | AVDD in fast charge (uA) |
|---|---|---|---|---|---|---|
| tt | 0.4504 | 0.40 | -0.53 | -0.09 | 14.7 | 133 |
| ss_cold | 0.4242 | 0.49 | -0.40 | -0.10 | 12.5 | 112 |
| ss_hot | 0.4266 | 0.58 | -0.43 | -0.11 | 11.9 | 107 |
| ss_hot_lowrc | 0.4270 | 0.39 | -0.55 | -0.06 | 15.6 | 141 |
| ff_hot | 0.4771 | 0.51 | -0.55 | -0.14 | 13.2 | 119 |
| ss, low passives, 0 C, 1.7 V | 0.4238 | 0.33 | -0.52 | -0.05 | 16.5 | 148 |
| ff, high passives, 85 C, 1.7 V | 0.4263 | 0.54 | -0.46 | -0.12 | 11.8 | 106 |
| ff, low passives, 0 C, 1.9 V | 0.4752 | 0.29 | -0.68 | -0.06 | 18.4 | 165 |
| ff, low passives, 85 C, 1.9 V | 0.4777 | 0.34 | -0.71 | -0.07 | 17.5 | 157 |
| ff, typical passives, 0 C, 1.9 V | 0.4752 | 0.36 | -0.60 | -0.10 | 15.7 | 142 |

The sequencer now ends the fast charge five clocks after its release, 0.75 to 0.875 us after PWRUP, which is later than the 1 mV settling of VCM at every corner of the table. At ss_hot we also moved the FASTCHG fall to both ends of the earlier window of eight clocks (1.125 and 1.25 us after PWRUP). The error 1.75 us after PWRUP was -0.09 and -0.12 mV. The AVDD current peaks at 449 uA at tt and 699 uA at ff_hot when PWRUP rises, and stays above 200 uA for less than 5 ns.

### Rf and Cf spread

Rf is taken from the operating point and Cf from the imaginary part of the network's transadmittance at 100 kHz. The transimpedance of the network alone at 1 kHz equals Rf to four digits, so the margins apply to zt_1k before the loop's own error.

| Corner | Process, supply, temperature, passives | Rf (kOhm) | Change from tt | Cf (pF) | Margin to 80 kOhm | Margin to 120 kOhm |
|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, typical | 98.36 | 0.0 % | 3.069 | 22.9 % | 22.0 % |
| ss_cold | ss, 1.7 V, 0 C, high | 109.69 | +11.5 % | 3.485 | 37.1 % | 9.4 % |
| ss_hot | ss, 1.7 V, 85 C, high | 114.72 | +16.6 % | 3.485 | 43.4 % | 4.6 % |
| ss_hot_lowrc | ss, 1.7 V, 85 C, low | 85.96 | -12.6 % | 2.682 | 7.4 % | 39.6 % |
| ff_hot | ff, 1.9 V, 85 C, high | 116.52 | +18.5 % | 3.486 | 45.7 % | 3.0 % |
| crossing | ss, 1.7 V, 0 C, low | 82.19 | -16.4 % | 2.682 | 2.7 % | 46.0 % |
| crossing | ff, 1.7 V, 85 C, high | 116.52 | +18.5 % | 3.486 | 45.7 % | 3.0 % |
| crossing | ff, 1.9 V, 0 C, low | 83.48 | -15.1 % | 2.682 | 4.4 % | 43.7 % |
| crossing | ff, 1.9 V, 85 C, low | 87.31 | -11.2 % | 2.682 | 9.1 % | 37.4 % |
| crossing | ff, 1.9 V, 0 C, typical | 97.89 | -0.5 % | 3.069 | 22.4 % | 22.6 % |

The margin to 80 kOhm is zt / 80 kOhm - 1 and the margin to 120 kOhm is 120 kOhm / zt - 1. The supply does not enter the passive models, so the ff rows at 1.7 V and 1.9 V with high passives at 85 C agree.

Mismatch was not run on either block.
