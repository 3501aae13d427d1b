# lucsac

lucsac is a self-calibrating SRAM read column for the L1 data cache of an
embedded processor, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and
-20 to 105 C. Sixteen 6T cells and three neighbouring columns share a 4:1 mux
and one latch sense amplifier. On every release of power-down a calibration
logic block fires the latch with both inputs equalized at the precharge level
and sets a sign-magnitude trim by a successive-approximation search, so that
the latch can fire on a 30 mV bitline split. This first cut is schematic
only: every figure below comes from the schematic, and nothing is drawn yet.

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
 CLK ->| lucsac_ctrl  |<---------| lucsac_cal  SystemVerilog  |<- CLK RST_N PD
 SAE ->| VVDD, final  |          | d_cosim in the benches     |<- DOUT
 WE  ->| stages of    |          +-----------------------------+-> CAL_DONE
 DIN ->| PCB_N RSEL_N |
 COL ->| on VDDP      |   lucsac_header: sg13_hv header VDDP to VVDD,
       +--------------+   sg13_hv clamp VVDD to VSS, both from PD
```

## 2 Results

Every figure below comes from the schematic, with estimated wire loads, and
was made by `signoff sim signoff/lucsac.toml BENCH --corner CORNER` on
2026-12-24, one run for each bench and corner, on the circuit of commit
2d32335, which later commits left unchanged. The `signoff run` of CI on a
clean clone of commit 495c18e gave the same figures for every row it
measured. It gave no value for the calibrated reads in 12 seeds at ff_hot,
where the reads then started from set states and ngspice stopped. The
readcal bench now starts from the operating point and falls back to set
states only where there is none, and its ff_hot and ss_cold figures are
from that version. Sampled rows give the worst of seeds 1 to 20. CI runs the same
benches with `signoff run`, and its log is the record of each landing.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Residual offset, worst of 20 seeds (offset) | 6 mV | 4.98 | 3.28 | 6.17 | 3.44 | 4.98 | missed at ff_hot |
| Read errors at the 30 mV split, calibrated codes (readcal) | 0 | 0 | 0 in 17, seeds 3, 5, 16 fail | 0 | 0 in 19, seed 16 fails | 0 | open |
| Read time, WL to DOUT at the 30 mV split (read) | 1.5 ns | 0.821 | 1.408 | 0.587 | 1.054 | 1.082 | met |
| Read errors after write, power-down and wake, 250 MHz (system) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Wake to first correct read, 250 MHz (system) | 40 cycles | 26 | 26 | 26 | 26 | 26 | met |
| Read energy (energy) | 150 fJ | 296 | | | | | missed |
| Power-down current of the periphery (powerdown) | 20 nA | | | 5.63 | | | met |
| Model read time against transistors | 15 % | | | | | | not built |
| Logic bench, reset test, flow slack and violations | | | | | | | not built |

In seeds 3, 5 and 16 at ss_cold and seed 16 at sf_cold, full scale on the
wrong side still read correctly, so the readcal bench could not show that it sees an offset there
and exits non-zero, which signoff counts as a failed run. The stretch rows
are printed and gate nothing. The residual offset is above the 3 mV stretch
at every corner. At 500 MHz the system bench reads back wrong data at every
corner but ff_hot, although the first read after the wake is right at tt,
ff_hot and sf_cold (26 cycles).

Other figures of the same runs, for the datasheet to come:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Pre-trim offset sigma over 20 seeds, mV | 6.16 | 6.07 | 6.56 | 5.88 | 6.03 |
| Trim step, mV a unit | 4.36 to 4.56 | 3.15 to 3.39 | 5.21 to 5.45 | 3.30 to 3.48 | 4.27 to 4.50 |
| Read energy of that corner's read bench, fJ | 296 | 210 | 402 | 220 | 238 |

signoff/pending lists every row that is not met and every part that is not
built yet, with its reason, and CI prints it. doc/design_notes.rst keeps
each design failure met so far, and doc/design_review.rst the reviews of
the plan and of the changes made to it.

## 3 Ports

The column has three supplies, all at the supply of the corner. VDDA feeds
the cells, VDDP the header and the n-wells of every PMOS on a bitline, and
the gated rail VVDD everything else.

| Port | Direction | Domain | Function |
|---|---|---|---|
| WL<15:0> | in | VDDA | Wordlines |
| CLK | in | VVDD | High is precharge, low is access and evaluation |
| SAE | in | VVDD | Sense enable for reads |
| WE, DIN | in | VVDD | Write enable and data |
| COL<1:0> | in | VVDD | Column address, static through a cycle |
| PD | in | VDDP | Power-down: header off, VVDD and DOUT clamped low |
| RST_N | in | VDDL | Logic reset |
| DOUT | out | VVDD | Set-reset latch output |
| CAL_DONE | out | VDDL | Calibration finished; reads are valid from the next cycle |

## 4 Operation

While CLK is high the bitlines and sense lines are precharged and the read
leg of the selected column is already on. After CLK falls the precharge
turns off, the wordline rises, and SAE raises ISO, which isolates the latch
nodes with the split on them. SAE_I fires the tail 120 ps or more later, and
the set-reset latch drives DOUT until the next read. Once SAE_I is low again
the tail is precharged to VVDD and the latch nodes are equalized, so every
firing starts from the same state however long the column has idled. A
write turns the read legs off and pulls the bitline that stores 0 through
the NMOS write leg.

The wake sequence follows PD falling. The first rising CLK edge after the
release is cycle 0.

| Cycle | Event |
|---|---|
| 0, 1 | The release passes the two-flop synchroniser of the logic |
| 2 to 8 | Wait, while VVDD and the bitlines recover |
| 9 to 23 | 15 firings: sign, then bits 3 to 0, a majority of three each |
| 24 | CAL falls, CAL_DONE rises |
| 25 | First read |

## 5 Benches

Each bench prints cpu_s, the CPU seconds of its ngspice runs on one thread.
The figures below are the range over the runs of section 2.

| Bench | Form | Prints | CPU a run |
|---|---|---|---|
| system | deck with d_cosim, whole column, two wakes | errors, wake_cycles, code | 243 to 403 s |
| offset | command, core and control block with the logic, then code on pins | residual_mv, pre_offset_mv, code, trim_step_mv | 88 to 138 s a seed |
| readcal | command, calibration as in offset, then reads of the whole column | errors, code, split_mv, wrong_side_errors | 81 to 165 s a seed |
| read, energy | deck, whole column, SAE retimed for the 30 mV split | read_time_ns, split_mv, read_energy_fj | 81 to 152 s |
| powerdown | deck, 2 us of power-down | periphery_na, bitline drift | 9 s |

The offset and readcal benches exceed the plan's 25 s and 90 s a seed. The
calibration of the core takes about 14 s. The rest of an offset run is six
bisections to 0.1 mV (four columns, code 0 and the probe code), about 50
firings of 4.5 ns, and the rest of a readcal run is four transients of the
whole column.

## 6 Use

The project needs the sign-off command `signoff`, installed on the machine,
together with xschem, ngspice 45, Icarus Verilog, Verilator, g++, patch,
Python 3 with pytest and numpy, and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| Command | Does |
|---|---|
| `make run` | Builds everything and runs the system bench at tt, printing its figures |
| `make test` | What CI runs: build, pytest, then `signoff run signoff/lucsac.toml` |

## 7 Files

| Path | Contents |
|---|---|
| xschem/ | Leaf cells; lucsac_core.sch and lucsac_ctrl.sch are typed out by scripts/gen_leaf.py |
| spice/ | Array (generated by scripts/gen_array.py), column, d_cosim wrapper |
| rtl/ | Calibration logic and its Verilator wrapper |
| benches/ | ngspice testbenches; system_stimulus.sp and the .ic files are generated |
| lucsac/ | Bench scripts and measurement code |
| tests/ | pytest tests, logic testbench, planted faults |
| signoff/ | Configuration, locked limits, pending list |
| doc/ | Design review and design notes |
