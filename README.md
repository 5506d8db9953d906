# tidycal-sar

tidycal-sar is a 10-bit, 2 MS/s successive-approximation ADC for the rail telemetry of a power-management chip on IHP SG13G2 at 1.2 V. The input (0.1 to 0.4 V) is sampled on a 2 pF MIM capacitor by a bootstrapped switch and compared, through a resistively loaded PMOS preamp and a StrongARM latch, with the output of a separate current-steering DAC. The DAC is a radix-1.78 array of cascoded PMOS current sources steered into an rppd load, so every decision leaves room for an error that later decisions correct. At power-on the converter samples its own DAC through a calibration switch, captures the comparator offset and measures its five upper weights against the weights below them, using only additions and subtractions. The results stay in flip-flops that remain powered through power-down, so a wake needs no calibration. The DAC is drawn in Magic from the kit's device generators by a script and signed off extracted.

The weight measurement and the DAC style follow "A 480 mW 2.6 GS/s 10b Time-Interleaved ADC With 48.5 dB SNDR up to Nyquist in 65 nm CMOS" (IEEE Journal of Solid-State Circuits, 2011), section VI.

Every analog block has been sized over the four locked corners, and the DAC is drawn. A real-number model of the analog blocks, fed at each corner and mismatch sample from block runs, runs around the logic for the rows that need long records. The logic has its own bench and reset test and goes through the kit's OpenROAD flow. The datasheet is `doc/datasheet.rst`. Everything still open stands in `signoff/pending`.

## Results

Figures come from `bash .ci/run` in a clean clone of commit c0e2a81 with an empty HOME. That run ended SIGNOFF FAIL on one item alone: the pending row of the offset had nothing left under it, because all 80 seeds ran. The clean-clone run of 19936e1, which removed that row and changed documents alone, gave the same figures and ended SIGNOFF OPEN: every item that failed stands in `signoff/pending`. Every block except the DAC is simulated from its schematic with estimated wire loads between blocks. The DAC is drawn, and every bench that holds it simulates its extraction (capacitance only, fingers merged per schematic device). The model rows run the real-number model around the RTL, fed at each corner and sample from block runs. Corners are tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench, level |
|---|---|---|---|---|---|---|
| function_tt | at most 2 LSB | 1.34 | | | | calibrate, extracted DAC |
| dc_error | at most 2 LSB | 0.66 | 0.60 | 0.83 | 0.77 | convert, extracted DAC, DC inputs from 0.1 to 0.4 V |
| top_weight | within 1 LSB | 0.11 | | | | top_weight, extracted DAC |
| wake | at most 1.5 us | 1.08 | 1.08 | **1.58** | 1.08 | wake, extracted DAC |
| power | at most 600 uW | 584 | | | | power, extracted DAC plus OpenSTA of the routed logic |
| offset | at most 15 mV | 9.73 | 9.58 | 8.26 | 11.14 | comparator, 20 seeds, schematic |
| redundancy | below 1 LSB | 0.689 | 0.711 | 0.732 | 0.671 | dac_weights, 20 seeds, extracted DAC |
| settle | at most 15 ns | 10.35 | 12.27 | 12.65 | 8.96 | dac_settle, extracted DAC, in both configurations |
| noise | at most 100 uV | 65.9 | 51.8 | 83.6 | 92.9 | comparator_noise, worst of 0.1, 0.25 and 0.4 V, estimate from .noise |
| sndr | at least 54 dB | 54.79 | 54.82 | 54.12 | 54.74 | model, DOUT with its two fractional bits, worst of 10 samples, the sampler's distortion included |
| weight_recovery | at most 0.5 LSB | 0.340 | 0.456 | 0.432 | 0.292 | model, worst of 10 samples |
| model_agreement | at most 1 LSB | **10.5** | **10.2** | **14.6** | **4.4** | convert, noiseless model against the transistors |
| logic_bench | 0 failures | 0 | | | | logic, 85 cases |
| reset_unknown | 0 outputs | 0 | | | | logic, Icarus on the synthesised netlist |
| setup_slack | at least 0 ns | 0.142 | | | | flow, slow and fast Liberty, 5% derate |
| hold_slack | at least 0 ns | 0.096 | | | | flow |
| route_violations | 0 | 0 | | | | flow |
| sndr_stretch (stretch) | at least 56 dB | 54.79 | 54.82 | 54.12 | 54.74 | model, DOUT with its two fractional bits, worst of 10 samples |
| pd_current (stretch) | at most 1 uA at 125 C | 2.35 | 2.17 | 2.17 | 3.89 | powerdown at 125 C, extracted DAC plus Liberty leakage |
| range_bottom (own) | DOUT at least 32 | 138 | 142 | 151 | 111 | convert, DOUT of 0.1 V, extracted DAC |
| range_top (own) | DOUT at most 4063 | 3971 | 3973 | 3996 | 3960 | convert, DOUT of 0.4 V, extracted DAC |
| full_scale (own) | within 1% of tt | 0.09 | 0.41 | 0.61 | 0.23 | dac_weights, extracted DAC |
| wake_first_code (own) | at most 1 LSB | 0.00 | 0.28 | **3.03** | 0.00 | wake, first code after the wake, extracted DAC |
| sampler_distortion (own) | at least 70 dB | 81.5 | 75.1 | 75.8 | 83.0 | sampler_sine, held samples of a -1 dBFS sine at 968.75 kHz, schematic |
| dac_noise (own) | at most 90 uV | **142.1** | **145.6** | **146.5** | **136.1** | dac_noise, worst of VDAC 0.25 and 0.38 V, estimate from .noise |
| preamp_gain (own) | at least 5 | 6.94 | 8.36 | 5.88 | 5.09 | preamp_op, 0.06 to 0.44 V, schematic |
| preamp_margin (own) | at least 0 mV | 94.1 | 15.4 | 59.1 | 11.3 | preamp_op, 0.06 to 0.44 V, schematic |

Bold figures miss their limit and stand in `signoff/pending` with their reasons. dc_error, function_tt, model_agreement and the wake's 1 LSB are taken in LSB of the DAC (293 uV at the held sample), because DOUT steps by 29/32 of it. The six DC inputs are 0.1, 0.16, 0.2234, 0.2766, 0.34 and 0.4 V, and no code of them sits on a clamp at any corner. The worst sndr sample, ss_hot sample 8, stands 0.12 dB above its row with the track switch's distortion included. The model's best samples gave 55.45 dB (tt), 55.29 (ss_cold), 54.74 (ss_hot) and 55.06 (ff_hot), and weight errors from 0.06 LSB. The drawn DAC's own configuration (`signoff/dac.toml`) ended SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck, an LVS match of 187 devices and 29 ports, the project's extraction accepted with 4626 fF of wiring, settle met at every corner, and the fault dac_layout_via caught by LVS. The faults dac_weight_slip (aimed at the redundancy row at tt with two samples), engine_shift and cs_unit_slip were caught in 172 s. The power splits into 437 uW in the transistors and 147 uW in the routed logic. The logic bench's noiseless calibrations keep 0.35 LSB after scaling.

## Block diagram

```
          1 kohm                                           +--------+
  VIN ----/\/\---[ sampler ]--- VS --------------------(+) |        |
                 bootstrapped   |  Cs 2 pF                 | preamp |--[ latch ]-- cmp --+
                 NMOS switch    |                      +-(-) |        |  StrongARM,        |
                      cal switch|                      |   +--------+  NOR hold pair      |
                                +------ VDAC ---------+                                  v
                                         |                                      [ tidycal_logic ]
                                  [ dac ] RL (rppd)   <--- dac_b[11:0] (stdcell drivers) ---+
  IBIAS --->[ bias ]--- vbp, vcp ---> dac       vbt ---> preamp             DOUT, DVALID, READY
```

| Block | File | Contents |
|---|---|---|
| bias | `spice/bias.spice` | NMOS reference of 4 um channels with every bottom drain held near 0.24 V by low-voltage cascodes, vbp diode at the DAC's current density (20 uA) behind a 0.5 kohm filter and 10 pF of MIM, vcp divided from a diode leg, preamp tail diode (10 uA), a ten-times replica of the vbp diode switched in for the whole wake count, kick-cancelling dummies, power-down switches |
| dac | `spice/dac.spice` | Half-LSB unit sources (0.15/5 um), bits 0 to 6 as separate units, bits 7 to 11 and the 205-LSB pedestal as unit-wide fingers, cascodes, steering pairs in their own wells, RL of 2.5 kohm |
| sampler | `spice/sampler.spice` | Bootstrapped track switch and calibration switch from VDAC, each in its own p-well that follows its input while on, boot capacitors of 9.5 by 9.5 um, Cs of 2 pF |
| preamp | `spice/preamp.spice` | PMOS pair near weak inversion (120 uA tail at tt) with 12 kohm rppd loads, NMOS bleed sinks taking about 60% of the pair current, MOS load capacitors, tail switched off and common-source node clamped while sampling, kick cancellation |
| latch | `spice/latch.spice` | PMOS-input StrongARM with integrating MIM capacitors (about 210 uV of noise at its own input at ff_hot), output buffers, NOR hold pair |
| top | `spice/tidycal_sar.spice` | The blocks, the stdcell drivers of the DAC switches and controls, the clock buffer, the latch clock gate and estimated wire loads between blocks |
| DAC layout | `layout/dac_layout.py` | Draws the DAC from the kit's Magic generators (3002 unit fingers in a 16 by 188 grid with a dummy ring, bits 7 to 11 and the pedestal in four quadrants about the centre, bits 0 to 6 at the centre), writes its GDS and the merged capacitance-only extraction that the sign-off simulates |
| logic | `rtl/tidycal_logic.sv`, `rtl/tidycal_pkg.sv`, `rtl/tidycal_clock_gate.sv` | Sequencer with guarded trials, calibration engine, correction, register port. The DAC code is registered from the next state. The code and running sum, the cycle counter, DOUT, the register file and the calibration registers take their clocks through sg13g2_lgcp_1 gates. |
| model | `model/tidycal_model.sv` | Real-number model of the analog blocks: the held sample with its kT/C noise, its droop and the track switch's distortion (a bow and a lag that depend on the input), the DAC as the pedestal plus the weights of the bits on with a slow gain noise and a white node noise, and the comparator with an offset that depends on the input, Gaussian noise and the trial's settling at the latch edge |

The designed weights of bits 0 to 6 are whole numbers of half-LSB units (1, 1.5, 3, 5.5, 10, 18 and 32 LSB), and the correction uses exactly these values. Bits 7 to 11 (nominally 56.5, 101, 179.5, 319.5 and 568.5 LSB) are measured. The correction scales the sum and offset by 29/32 before it subtracts 83.25 LSB, because the held sample runs about 3.5% steeper than VIN and the ends of the input range need room beyond that (`doc/failures/dout_range_ends.rst`). Weights and offset stay in LSB of the DAC.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V for analog and logic |
| VIN | in | 0.1 to 0.4 V from a source of 1 kohm or less |
| IBIAS | in | 10 uA sunk into the converter, with 0.3 to 0.8 V of compliance at the pin. The PMIC forces its reference voltage across an on-die rppd of RL's width (100 kohm) and delivers that resistor's current from a high-impedance output, so the DAC's full scale tracks RL against that resistor. The current keeps flowing into the reference in power-down. |
| CLK | in | 28 MHz, 14 cycles a conversion (2 to sample, 12 to decide) |
| RST_N | in | Asynchronous reset. Its release starts the power-on calibration unless CAL is high. |
| PD | in | Power-down. Bias, preamp and DAC currents stop. Weights and offset are kept. |
| CAL | in | A calibration starts when CAL falls. While CAL is high the converter idles, so registers can be written first. |
| REG_ADDR[3:0], REG_WDATA[15:0], REG_WE | in | Register port |
| REG_RDATA[15:0] | out | Register read data |
| DOUT[11:0] | out | Result with 2 fractional bits, saturated at 0 and 4095: 29/32 of the kept weights' sum and the offset, less 83.25 LSB, so its 1024 LSB span the DAC levels 0.0870 to 0.4180 V and the input range 0.1 to 0.4 V stays clear of both clamps. DOUT[11:2] is the 10-bit code. |
| DVALID | out | One-cycle strobe after each conversion |
| READY | out | High once a calibration has finished |

## Registers

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CONTROL | [1:0] mode, [7:4] first bit k, [11:8] log2 N | mode 0, k 7, log2 N 5 | Calibration mode: 0 full, 1 offset only, 2 weights from bit k up with the lower ones as written. N is the averaging count, 1 to 256. Counts under 32 serve short transistor runs. |
| 1 | WAKE | [7:0] | 17 | Cycles from the release of PD or RST_N to the first sample, at least 8. After PD the first three pass in its synchroniser, and the vbp replica and the filter bypass stay on for the rest. |
| 2 | OFFSET | [15:0] signed | 0 | Comparator offset in LSB/16 |
| 3 to 7 | W7 to W11 | [14:0] | designed weights | Weights of bits 7 to 11 in LSB/16 |
| 8 | STATUS | [0] READY, [1] CAL, [2] powered down, [3] calibration pending | | Read only |

A full calibration takes 158 N + 1 cycles (181 us at N = 32), because the first weight sample after the offset capture tracks for three cycles so that dac_b can come from flip-flops. Between repeats the sample's lower bits step over 7.9 LSB in eight steps, so the residues use different lower bits and their mismatch averages out. PD during a calibration aborts it and keeps READY low, and the calibration restarts with cleared accumulators after the wake. A rise of CAL abandons a conversion without DVALID.

## Sources

```
spice/      one hand-written subcircuit a block, and the top
rtl/        the logic, and the d_cosim wrapper for ngspice
model/      the real-number model of the analog blocks and its harness around the logic
benches/    ngspice decks, the whole-converter, model, logic and flow command benches
layout/     the DAC's layout script and the script of its picture
tidycal/    measurement code and the whole-converter deck writer
tests/      pytest tests of the measurement code, and planted faults
flow/       synthesis, the OpenROAD flow of the logic with its constraints, the gate-level activity run
            and the OpenSTA timing and power scripts
signoff/    the sign-off configurations, the locked rows and the pending list
doc/        datasheet, design review, design failure notes, and the scripts of the datasheet's plots
```

## Commands

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 (its `vlnggen` script and Verilator build the logic for d_cosim), Yosys with read_slang, OpenSTA (`sta`), Icarus Verilog, Magic, and the IHP SG13G2 PDK under `PDK_ROOT`. Python needs numpy, scipy, pytest and klayout (`requirements.txt`).

```
make            # the logic for d_cosim, its synthesis and routed layout, and the drawn DAC with its extraction, beside the flow
make demo       # power-on calibration and six DC inputs of the model around the logic, in seconds
make demo-transistors  # power-on calibration at N = 1 and six DC inputs on transistors at typical
make test       # pytest, then signoff run on every configuration in signoff/, the drawn DAC's beside the flow
make crossings  # each block's shortest benches at the crossings of the specification's ranges (outside CI)
make model-runs # the model's temperature swap and noise budget (doc/model_runs.rst, about 12 minutes, outside CI)
make plots      # the datasheet's pictures in doc/ (about half an hour, for the wake and power runs)
```

`make test` runs `signoff/dac.toml` (the drawn DAC alone: DRC, LVS, extraction and its settling row) and `signoff/tidycal_sar.toml` (every row of the specification and the project's own rows) and ends with signoff's verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `.ci/run` prints.

## Benches

Benches are plain ngspice decks, or Python command benches that write decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and run ngspice themselves. The whole-converter benches cosimulate the logic (Verilator through d_cosim) with every analog block as transistors, the DAC as its extraction, the kit's stdcells as drivers, a 1 kohm input source, a clock through a stdcell buffer and IBIAS as the PMIC delivers it (`benches/fixtures.spice`: 1.0 V across a kit rppd, its current copied into the pin, 2 pF of line). Each starts with CAL held through reset and writes its registers first. The schedule after READY is known to the cycle, so each bench checks that READY rises on the expected edge and stops once its last code is logged. A PWL source on a node of its own puts a breakpoint every 80 ps from 0.3 to 6 ns after each falling clock edge, so no time step spans the start of the latch's regeneration (`doc/failures/converter_timestep.rst`).

| Bench | Rows | What it runs |
|---|---|---|
| dac_weights | redundancy, full_scale | DAC and bias operating points, each bit alone, weights scaled to 1295.7 LSB, full scale against its typical value |
| dac_settle | settle | Bit 11 stepped through stdcell drivers into the 0.5 pF node budget, both edges, in both configurations |
| comparator | offset | Bias, sampler, DAC with RL, preamp and latch, the input held on Cs through the preamp's turn-on, at 0.1, 0.25 and 0.4 V. The netlist is read once and every trial starts from its own operating point. Two runs to the latch edge give the DAC level, the preamp's gain and the expected trip, and decisions on a 0.3 mV grid over +-2.4 mV about the estimate (0.5 mV over +-32 mV when the trip lies outside) start at the boundary nearest the expected trip. A decision is read from the latch's own outputs as they part. A run that ends at its first point, on a stop that ngspice left pending from the decision before it, is run once more (`doc/failures/offset_pending_stop.rst`) |
| comparator_noise | noise | .noise of the preamp and the latch pair with the real bias, Cs and RL, input-referred, worst of 0.1, 0.25 and 0.4 V (an estimate) |
| preamp_op | preamp_gain, preamp_margin | Preamp gain, bandwidth and every device's margin to saturation at six inputs from 0.06 to 0.44 V |
| dac_noise | dac_noise | .noise of bias, DAC and RL from 1 kHz to 50 MHz at VDAC 0.25 and 0.38 V (an estimate) |
| convert | dc_error, model_agreement, range_bottom, range_top | DAC weights from operating points, offset-only calibration at N = 1, one conversion for each of six DC inputs from 0.1 to 0.4 V (DOUT at both ends printed), back to back from READY with each input stepped a quarter cycle after the hold edge of the conversion before its own, and the noiseless model with the same weights and the comparator's offsets from the model's offset run at 0.1, 0.25 and 0.4 V, which captures its own offset, on the same inputs |
| calibrate | function_tt | Full power-on calibration at N = 1, then the six DC inputs through the engine's own correction |
| top_weight | top_weight | Bits 7 to 10 written from the DAC block's weights and W11 written 16 LSB below the block's bit 11, so an engine that never stores W11 fails the row, then the engine measures bit 11 at N = 4 |
| wake | wake, wake_first_code | The four conversions of 0.2766 V from READY, 30 cycles of power-down, then the first code within 1 LSB of the mean of the four |
| power | power | Supply current over the six conversions from READY, plus OpenSTA power of the routed logic with its clock tree and parasitics, with the activity of a gate-level Icarus run of 100 conversions |
| powerdown | pd_current | Supply current in power-down with the clock stopped, plus the logic's Liberty leakage |
| model | sndr, weight_recovery, sndr_stretch | Weights, pedestal, comparator offsets at 0.1, 0.25 and 0.4 V, comparator and DAC-node noise, Cs with its kT/C and droop, the track switch's distortion from the sampler_sine deck, and the trial's settling from block runs at the corner and sample, then the model around the RTL in Verilator: power-on calibration at N = 32 and a -1 dBFS sine of 1021 cycles in 2048 conversions. Runs of the same sources share one Verilator build in `build/model` |
| logic | logic_bench, reset_unknown | The RTL around the noiseless model in Verilator (calibrations against known weights and offsets, PD in every calibration phase, CAL during a conversion, the order of the residues, DOUT at and beyond both ends, registers, wake count), and the synthesised netlist in Icarus through reset with its inputs driven and left unknown |
| flow | setup_slack, hold_slack, route_violations | OpenSTA on the routed netlist and its parasitics at the slow and fast Liberty corners with a 5% derate, and the router's violation count |
| dac_op, bias_wake | none | DAC at VDAC 0.44 V with all bits on and off (R9, F6), full-scale settling and power-down current of the bias (R6) |
| sampler_sine | sampler_distortion | The sampler driven as the top level drives it, with 0.3 pF of preamp input, and a -1 dBFS sine of 968.75 kHz (31 cycles in 64 conversions) through 1 kohm. VS is read 3 ns after each hold edge, and a fit at the known frequency gives the SNDR of the held samples. Its second and third harmonics give the model's distortion terms |
| sampler_track, sampler_linearity, sampler_stress | none | Tracking error, held sample against a line over 30 inputs with the preamp as load (R3), device stress and hold leakage at ff_hot |
| latch_hold, trial_settle | none | Held decision through reset (R10), trials of bits 3, 4, 5 and 10 against their guards (R7, V6) |

`signoff sim signoff/tidycal_sar.toml BENCH --corner tt` runs one bench at one corner. `dac_op` reads device parameters and needs `--schematic`.

## Simulation time

The clean-clone run above (commit c0e2a81) took 32.1 minutes of wall time and 227 CPU minutes on 8 cores (`/usr/bin/time` around `bash .ci/run`), where the model bench also runs the sampler_sine deck in each of its 40 runs. The clean-clone run of 19936e1 took 31.5 minutes and 221 CPU minutes. The rest of this section and its table come from the clean-clone run of 30fe484, which took 29.4 minutes and 207 CPU minutes. Packages and pytest took 0.2 minutes. The OpenROAD flow of the logic took 1.7 minutes, with the cosimulation library and the drawn DAC built beside it, and the drawn DAC's configuration (0.7 minutes) ran beside it too. `signoff/tidycal_sar.toml` took 27.4 minutes, of which its rows took 25.0 and its three planted faults 2.4. signoff starts runs in row order, so the whole-converter runs start first, and the calibrate run (12.6 minutes) was the longest.

| Bench | Runs | Minutes, summed | Longest run, minutes | CPU s a clock cycle |
|---|---|---|---|---|
| calibrate | 1 | 12.6 | 12.6 | 2.9 (264.5 cycles) |
| top_weight | 1 | 11.4 | 11.4 | 2.9 (238.5 cycles) |
| wake | 4 | 39.3 | 11.2 | 3.2 (182.75 cycles) |
| convert | 4 | 23.1 | 6.1 | 2.9 (119.5 cycles) |
| power | 1 | 6.1 | 6.1 | 3.1 (119 cycles) |
| powerdown | 4 | 3.7 | 1.0 | 0.7 (76.75 cycles, the clock stopped for 60) |
| comparator | 80 | 47.1 | 1.0 | |
| model | 40 | 41.2 | 1.3 | |
| dac_weights | 84 | 8.9 | 0.2 | |
| dac_settle | 4 | 0.9 | 0.3 | |
| comparator_noise | 4 | 0.9 | 0.3 | |
| dac_noise, preamp_op, logic, flow | 10 | 0.8 | 0.2 | |
| planted faults | 3 | 2.4 wall | | |
| packages, pytest | | 0.2 wall | | |
| flow, with the DAC built and signed off beside it | | 1.7 wall | | |

Minutes are each run's wall time from its deck to its last output file, read from the run folders, with at most eight single-threaded runs sharing the eight cores, so they stand for CPU minutes. The same benches, with the DC inputs 15 mV inside each end and the correction without its scale, took 60 minutes and 429 CPU minutes in the clean-clone run of cb5bcd2 on another machine of this kind (comparator 96.0 run minutes, model 83.4, calibrate 25.8), so that machine ran these decks about half as fast. The flow runs placement and the clock tree on one thread and routing on every core, skips the timing repair after global routing (`doc/failures/flow_route_repair.rst`), keeps Metal2 nearly free in global routing (`doc/failures/flow_metal2_pin_access.rst`), and stops once the routed netlist and its parasitics are written.

The plan's budgets of 45 minutes and 300 CPU minutes for the whole run and 2 minutes for a model run are met in this run and were not in the run of cb5bcd2. The 30 CPU s for a comparator seed is met in neither (35 s here). Each stands in `signoff/pending` with both figures. The flow meets its 5 minutes.

## Limitations

- On transistors the code of a DC input depends on the conversion before it by up to 1 LSB. In the convert runs before the correction took its scale, 0.2234 V read 428.5 LSB at tt after a conversion of 0.170 V and 427.5 after one of 0.2234 V, and the first conversion after the offset capture read 0.5 LSB below the ones after it at ss_cold (wake bench). The convert bench therefore converts every input right after the one before. The cause is not traced.
- The wake takes 1.58 us at ss_hot against 1.5 us, and the first code after it is 3.03 LSB of the DAC off there, because the reference returns from the kick of the release with a time constant of about 0.33 us, and 82% of its gate area is the wake replica. The attempts and their figures are in `doc/failures/bias_wake_reference_recovery.rst` and `doc/failures/bias_wake_filter_settling.rst`. The row stands as out of reach with this wake scheme.
- The DAC node's noise is 136 to 147 uV against its 90 uV budget (dac_noise, extracted DAC). It was 129 to 139 uV with the vbp filter at 2 kohm and 20 pF, which left the first code after the wake 1.4 LSB off at ss_cold (`doc/failures/bias_wake_filter_settling.rst`). The DAC alone on noiseless vbp and vcp gives 108.7 uV at tt and 121.7 uV at ss_hot, white noise of its sources and RL (`doc/failures/dac_node_noise_own.rst`). The row stands as out of reach with this DAC.
- The model's SNDR is 54.12 dB at its worst sample (ss_hot sample 8, 54.12 to 54.74 dB at ss_hot). It includes the track switch's own distortion, which the sampler_sine deck puts at 75.8 dB at ss_hot (15 uV rms). At ss_hot the DAC node's noise is 146.5 uV (dac_noise) where its budget is 90 uV, so a sample's weight errors and offset bow decide its margin. The sampler's two new devices a switch moved the kit's mismatch draws of the preamp and latch in every sample, so the samples cannot be compared one by one with those of earlier runs.
- The noiseless model differs from the transistors' DC codes by 4.4 to 14.6 LSB. The held sample moves during the first decisions by a charge that depends on its distance from the first trial, 3.9% of the input at tt, and the model's offset run, with the DAC at each level, sees 2.5% of it (`doc/failures/model_held_sample_kick.rst`).
- The 10-bit code DOUT[11:2] steps by 311 to 313 uV of input on transistors, so 0.1 to 0.4 V uses about 960 of its 1024 codes. The held sample's move makes the transfer about 3.5% steeper than the correction's 29/32 (the datasheet's "Transfer").
- Weights captured at one end of the temperature range and used at the other gave 54.38 dB at worst in the model's temperature swap (mismatch sample 2, ss_cold to ss_hot), because mismatch lets the weights of one die drift against each other. A full calibration after a large change of temperature is advised (`doc/model_runs.rst`).
- Without noise the calibration resolves a weight to 0.35 LSB after scaling in the logic bench (0.59 LSB with the earlier dither of quarter-LSB steps, `doc/failures/logic_dither_half_lsb.rst` and `doc/failures/calibration_lower_bit_mismatch.rst`).
- The comparator's noise meets its 100 uV row with 93 uV at ff_hot and 0.1 V, above the 80 uV design target.
- At the crossings ff_hot_low and ff_hot_slow_passives the preamp's gain at 0.06 V falls to 4.92 to 4.95, and at ss_cold_fast_passives the DAC's highest X node reaches 0.589 V (`doc/crossings.rst`). A preamp that mended both crossings slowed the wake at ss_hot from 1.58 to 2.08 us and was set aside (`doc/failures/preamp_crossing_level.rst`).
- VDAC's own capacitance in the drawn DAC is 66 to 130 fF from 0.06 to 0.38 V but 356 fF at 0.44 V, where the on switches are in triode and their X nodes appear on VDAC (a 1 MHz AC run at tt on the extraction). The settle row steps to 0.227 V and is met.
- The bias's MIM capacitors (20 pF from the pin to the reference gate, 10 pF on vbp) take about 19800 um2 by their sizes in the schematic `spice/bias.spice` (not drawn), three quarters of the drawn DAC's 26323 um2 (dac.area_um2 in the clean-clone run of c0e2a81).
- The flow times both Liberty corners on one nominal SPEF, so the RC corners are not modelled.
- The whole-converter runs use ngspice's default relative tolerance (1e-3) where the block benches use 1e-4, and add rshunt of 1e12 ohm. Both are set in `tidycal/converter.py`.
- The sampler's isolated wells are in the netlist without their junctions to the isolation rings (the kit's isolbox), because its diode model stopped the operating point at ss_cold. Where it ran, the held samples of the sine moved by 0.7 dB at most (`doc/failures/sampler_tracking_distortion.rst`).
- The sampler's boost trim is a thick-oxide MOS capacitor (sg13_hv_nmos), because an lv device leaked 6 nA of gate current at 125 C. Every other device is sg13_lv.
- Logic outputs reach ngspice through a 20-bit vector because ngspice's Verilator shim reads bits past 31 wrongly, so REG_RDATA and DOUT are not brought out in the cosimulation. The codes reach the benches through the wrapper's log.
