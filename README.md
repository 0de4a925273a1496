# Kaoli: injection-locked clock multiplier, IHP SG13G2

Kaoli turns a 150-200 MHz reference into a 2.4-3.2 GHz differential CML clock (x16) for the
clock and strobe timing of a DRAM interface PHY. A three-stage npn13G2 CML ring is
injection-locked once per reference cycle: a pulse about half an output period wide steers a fixed
current into one output of the ring's first stage. A type-2 charge-pump tracking loop keeps the
ring's free-running frequency at the centre of the injection hold range, and a slow centring loop
(sampler and reference-delay trim) removes the offset between the phase detector's zero and the
injection's own zero. Analog supply 2.5 V, logic 1.2 V, each +-5 %, -40 to 125 C.

The circuits are hand-written SPICE on the kit's devices (circuits/, one block a file), the
benches plain ngspice decks and Python scripts (benches/), and the behavioural loop a set of
Verilog-A and XSPICE stand-ins (model/). The start-up and trim logic (SystemVerilog) is not
built yet; control codes come from the benches through kit buffers.

## Block diagram

```
                 +-----------+ inj_p/n  +------------------------+ o1..o3 +--------+
 ref -[refbuf]-+-> pulsegen  +--------->| ring: 3 CML stages,    +------->| outbuf |--> ckout_p/n
 150-200 MHz   | | ~T_out/2  +--clk_s-+ | injector on stage 1,   |        +--------+
               | +-----------+        | | 32 bands, vctrl fine   +--+
               |                 +----v-+-------^---------^------+  |  +--------+  +--------+  +--------+  +---------+
               |                 |sampler|      |band     |vctrl    +->|cml_div2|->|cml_div2|->|cml2cmos|->|tspc_div4|-+ div
               |                 +---+---+      |         |            +--------+  +--------+  +--------+  +---------+ |
               |               early |      (logic)       |  +------+                                                   |
               |                     v                    +--+filter|<--[cp: icp<4:0>, preset, en]<--up/dn--[pfd + slip]<-+
               +--[refdelay: fixed delay + 7-bit trim]------------------------------------------ ref_d ---->|
 [bandgap] -> vbg, vbg_ok, 100 uA bias into every block          [vwin] vctrl inner window 0.7-1.5 V
```

Ports, connections and codes are in docs/blocks.md.

## Results

Every figure is from the schematic (no block is drawn yet) unless it says model. "Run" names the
bench and corner; the command is `signoff sim signoff/kaoli.toml BENCH --corner CORNER`, or the
CI run (`signoff run signoff/kaoli.toml`).

RESULTS_TABLE

Rows still unmet, and parts not built yet, are listed in signoff/pending with their reasons; CI
prints that list.

## Use

Two commands do all the set-up and checking:

| command | what it does |
|---|---|
| `make lock` | the whole loop on transistors at 3.2 GHz (typical corner; `CORNER=slow` or `fast` to change) |
| `make test` | CI: the measurement tests, then `signoff run` on every configuration in signoff/, then signoff/pending |

`make osc`, `make soa` and `make bench-NAME` run one bench at `CORNER`. `make plots` redraws the
committed plots from the typical corner's runs.

The project needs ngspice 45, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the
packages in requirements.txt, and `signoff`, the sign-off command installed on the design
machines. `signoff run` judges every row of the specification; the last line of its output is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Documents

| file | contents |
|---|---|
| docs/blocks.md | ports, connections and control codes |
| docs/review.md | each design-review item and the test or run that covers it |
| doc/design_review.rst | the second review's cases and their outcome |
| docs/failures.md | each design failure met: what failed, cause, fix, run |
| signoff/pending | what is not met or not built, with reasons |
