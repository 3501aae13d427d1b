# lucsac

lucsac is a self-calibrating SRAM read column for the L1 data cache of an
embedded processor, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and
-20 to 105 C. Sixteen 6T cells and three neighbouring columns share a 4:1 mux
and one latch sense amplifier. On every release of power-down a calibration
logic block fires the latch with both inputs equalized at the precharge level
and sets a sign-magnitude trim by a successive-approximation search, so that
the latch can fire on a 30 mV bitline split. The sensing core is drawn and
extracted, and the column figures below come from the schematic.

## 1 Block diagram

```
 WL<15:0>                  VDDA (always on)
   |   +--------------------------------------------------+
   +-->| lucsac_array   16 x 4 lucsac_bitcell             |
       | 4 x lucsac_colpre  precharge, equalize  <- PCB_N |  VVDD, n-well VDDP
       +------------------------+-------------------------+
                                | BLT<3:0> BLC<3:0>
       +------------------------v-------------------------+
       | lucsac_core                                       |  VVDD
       |  4:1 mux: PMOS read legs, NMOS write legs         |
       |  write pull-downs, sense-line precharge           |
       |  latch sense amplifier, isolation gates, trim     |
       |  latch-node buffers, set-reset latch, DOUT clamp  |
       +----^----------------------------^---------------+
            | RSEL_N WSEL WD PCS_N ISO SAE_I | TRIM_T<3:0> TRIM_C<3:0>
       +----+---------+  CAL     +--------+--------------------+
 CLK ->| lucsac_ctrl  |<---------| lucsac_cal  SystemVerilog  |<- CLK RST_N
 SAE ->| VVDD, final  |          | on VVDDL, d_cosim in the   |<- DOUT CLR_N
 WE  ->| stages of    |          | benches                    |-> CAL_DONE
 DIN ->| PCB_N RSEL_N |          +-----------------------------+
 COL ->| on VDDP      |   lucsac_header: sg13_hv headers VDDP to VVDD and
       +--------------+   VDDL to VVDDL, sg13_hv clamps, both from PD,
                          CLR_N low while PD is high or VVDDL is down
```

## 2 Results

Every figure below comes from the schematic, with estimated wire loads,
except the wake rows, which run the column with the core extracted. All
were made by `signoff run` in CI on a clean clone of commit 686daf8,
started on 2026-12-26. Sampled rows give the worst of seeds 1 to 20 at
each corner, and the wake rows the worst of seeds 1 to 3. CI runs the same
benches on every landing, and its log is the record.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Residual offset, worst of 20 seeds (offset) | 6 mV | 3.86 | 3.15 | 4.39 | 3.49 | 3.83 | met |
| Read errors at the 30 mV split, calibrated codes (readcal) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read time, WL to DOUT at the 30 mV split, WL 150 ps or more after CLK falls (read) | 1.5 ns | 0.743 | 1.271 | 0.549 | 0.954 | 0.981 | met |
| Read errors after write, power-down and wake, 250 MHz (system) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Wake to first correct read, 250 MHz (system) | 40 cycles | 35 | 35 | 35 | 35 | 35 | met |
| Calibration decisions that the logic did not take, 250 MHz (wake) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Least time from a decision at the logic to its sampling edge, 250 MHz (wake) | 0.25 ns | 2.684 | 1.643 | 3.021 | 2.299 | 2.211 | met |
| Read energy (energy) | 150 fJ | 241 | | | | | missed |
| Power-down current of the periphery (powerdown) | 20 nA | | | 8.67 | | | met |
| Model read time against transistors | 15 % | | | | | | not built |
| Logic bench, reset test, flow slack and violations | | | | | | | not built |

The two wake rows are the project's own, in signoff/lucsac_wake.toml. The
0.25 ns covers the setup time of the kit's sg13g2_dfrbp_1 at its slow
Liberty corner.

The calibrated reads were made at splits of 29.76 to 30.25 mV. Full scale on the
wrong side, fired about 10 mV into the split (8.0 to 17.5 mV), gave an error in
every one of the 100 seeds, and both decks of each readcal run drew the same
threshold shifts for the core's first and last transistor. The system bench
read every cell at its SAE timing for a 30 mV split, and CLR_N rose 2.9 to 7.5
ns after PD fell. The logic rail took 14.8 fJ a read at tt.

The core is drawn (doc/lucsac_core_layout.png, 567.8 um2) and passes DRC
and LVS in signoff/lucsac_core.toml, which runs the offset bench on the
extracted core. There the row misses, with a worst residual of 10.98 mV at ff_hot
(8.19 tt, 5.35 ss_cold over 18 seeds, 5.78 sf_cold, 6.17 fs_hot), and two
seeds at ss_cold whose latch was still balanced at the decision time
(design notes 1.18 and 1.19). The column configuration therefore still
simulates the schematic.

The stretch rows are printed and gate nothing. The residual offset is above
the 3 mV stretch in 23 of 100 seeds. At 500 MHz the system bench reads
every cell at tt and ff_hot and reads wrong data at ss_cold, sf_cold and
fs_hot, where the precharge is too short to undo the previous read (design
notes 1.13).

Other figures of the same run, for the datasheet to come:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Pre-trim offset sigma over 20 seeds, mV | 9.12 | 8.33 | 9.18 | 8.32 | 9.12 |
| Trim step at code 1, mV | 3.42 to 4.21 | 2.55 to 3.12 | 2.93 to 3.78 | 2.72 to 3.22 | 3.38 to 4.18 |
| Trim step over code 15, mV | 4.12 to 4.61 | 3.04 to 3.34 | 3.79 to 4.16 | 3.13 to 3.49 | 4.09 to 4.54 |
| Read energy of that corner's read bench, fJ | 241 | 175 | 327 | 179 | 194 |

signoff/pending lists every row that is not met and every part that is not
built yet, with its reason, and CI prints it. doc/design_notes.rst keeps
each design failure met so far, and doc/design_review.rst the reviews of
the plan and of the changes made to it.

## 3 Ports

The column has three supplies of its own and takes the digital supply
VDDL for its logic, all at the supply of the corner. VDDA feeds the cells,
VDDP the VVDD header and the n-wells of every PMOS on a bitline, and the
gated rail VVDD the rest of the analog blocks. The logic runs on VVDDL,
which a second header gates from VDDL, so that nothing of it leaks in
power-down.

| Port | Direction | Domain | Function |
|---|---|---|---|
| WL<15:0> | in | VDDA | Wordlines |
| CLK | in | VVDD | High is precharge, low is access and evaluation |
| SAE | in | VVDD | Sense enable for reads |
| WE, DIN | in | VVDD | Write enable and data |
| COL<1:0> | in | VVDD | Column address, static through a cycle |
| PD | in | VDDP | Power-down: headers off, VVDD, VVDDL and DOUT clamped low, logic cleared |
| RST_N | in | VVDDL | Logic reset, combined with CLR_N |
| DOUT | out | VVDD | Set-reset latch output into one sg13g2_buf_1 input, the load of the read time (a larger load lengthens it at ss_cold) |
| CAL_DONE | out | VVDDL | Calibration finished; reads are valid from the next cycle; low in power-down |

## 4 Operation

While CLK is high the bitlines and sense lines are precharged and the read
leg of the selected column is already on. After CLK falls the precharge
turns off, the wordline rises, and SAE raises ISO, which isolates the latch
nodes with the split on them. The read time holds for a wordline that rises
150 ps or more after CLK falls at the pins, behind equal drivers, as in the
read bench. A wordline raised sooner fights the precharge, lengthens the
read time and can fail the 1.5 ns limit at ss_cold. SAE_I fires the tail
after ISO, through two inverters that keep the isolation gates off first
(design notes 1.2), and the set-reset latch drives DOUT until the next read.
Once SAE_I is low again the tail is precharged to VVDD and the latch nodes
are equalized, so every firing starts from the same state however long the
column has idled. A write turns the read legs off and pulls the bitline that
stores 0 through the NMOS write leg.

During calibration the column fires once a cycle, after each CLK fall,
and the logic takes DOUT on the next CLK fall, just before the next firing
can move it. At ss_cold a firing near the flip point reaches DOUT up to
0.38 ns after the next rising edge, so the rising edge would be too early
(design notes 1.20). A decision is therefore counted one cycle late, and
the first firing after each code change, which still holds the old code,
is not counted.

The wake sequence follows CLR_N rising, which the header's detector holds
low until PD has fallen and VVDDL is up, 2.8 to 8.0 ns after PD falls
(design notes 1.16). The first rising CLK edge after CLR_N rises is cycle 0.

| Cycle | Event |
|---|---|
| 0, 1 | The release passes the two-flop synchroniser of the logic |
| 2 to 8 | Wait, while VVDD and the bitlines recover |
| 9 to 28 | 20 firings in five groups of four: sign, then bits 3 to 0, each the majority of its last three firings |
| 29 | CAL falls, CAL_DONE rises |
| 30 | First read |

The system bench issues its first read 34 cycles after PD falls, which
covers the detector's delay at every corner and clock.

The column holds no feedback amplifier and no self-biased block, so no
stability or start-up check applies to it. Its only loop is the latch,
whose regeneration is the intended action, and the precharge resets it
before every firing.

## 5 Benches

Each bench prints cpu_s, the ngspice analysis time of its runs on one
thread. The figures below are the range over the runs of section 2, in
which three configurations shared the 8 cores, and the whole CI took
125 minutes (7501 s). The times are about 1.5 to 2 times those of the
earlier CI runs with two configurations, partly from the longer
calibration and partly from the third configuration's runs on the same
cores.

| Bench | Form | Prints | CPU a run |
|---|---|---|---|
| system | deck with d_cosim, whole column, SAE timing case and two wakes | errors, wake_cycles, code, split_mv, clear_ns | 556 to 599 s (381 to 496 s at 500 MHz) |
| wake | deck with d_cosim, whole column with the core extracted, wake up to the first read | missed, margin_ns | 538 to 629 s |
| offset | command, core and control block with the logic, then code on pins | residual_mv, pre_offset_mv, code, lsb_mv, full_scale_mv | 100 to 161 s a seed, 107 to 181 s on the extracted core |
| readcal | command, calibration as in offset, then reads of the whole column | errors, code, split_mv, wrong_side_errors, wrong_split_mv | 132 to 443 s a seed |
| read, energy | deck, whole column, SAE retimed for the 30 mV split | read_time_ns, split_mv, read_energy_fj, logic_energy_fj | 111 to 141 s |
| powerdown | deck, 2 us of power-down | periphery_na, bitline drift | 18 s |

The benches miss the plan's budgets of 300 s for the system bench, 40 s a
seed for the offset bench on the extracted core and 60 s for the readcal
bench, and the whole CI missed its 60 minutes and passed the 120-minute
limit by 5 minutes (signoff/pending, cpu_plan).

## 6 Use

The project needs the sign-off command `signoff`, installed on the machine,
together with xschem, ngspice 45, Icarus Verilog, Verilator, g++, patch,
Python 3 with pytest and numpy, and the IHP SG13G2 kit under PDK_ROOT.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands in signoff/pending.

| Command | Does |
|---|---|
| `make run` | Builds everything and runs the system bench at tt, printing its figures |
| `make test` | What CI runs: build with the core layout, pytest, the project's own layout rule check, then `signoff run` on signoff/lucsac.toml, signoff/lucsac_core.toml and signoff/lucsac_wake.toml side by side |
| `make crossings` | Read, power-down and offset benches at the corners of signoff/crossings.toml (supply and temperature crossings, and the slow and fast MOS corners against the opposite resistor and capacitor corners); too long for CI |

## 7 Files

| Path | Contents |
|---|---|
| xschem/ | Leaf cells; lucsac_core.sch is typed out by scripts/gen_leaf.py, the others are edited by hand |
| layout/ | Magic script of the drawn core, its picture script, and the project's own LU.b and wide-metal spacing check |
| spice/ | Array (generated by scripts/gen_array.py), column, d_cosim wrapper |
| rtl/ | Calibration logic and its Verilator wrapper |
| benches/ | ngspice testbenches; system_stimulus.sp and the .ic files are generated |
| lucsac/ | Bench scripts and measurement code |
| tests/ | pytest tests, logic testbench, planted faults |
| signoff/ | Configurations of the column (kind models), of the core (kind analog), of the calibration decisions on the extracted core (kind models, limits of its own) and of the crossings (make crossings only), locked limits, pending list |
| doc/ | Design review, design notes and a picture of the drawn core |
