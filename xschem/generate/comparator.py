import sys

from schematic import Sheet

# SIZES, W L nf
CLOCK_FIRST_N = (0.5, 0.15, 1)
CLOCK_FIRST_P = (1, 0.15, 1)
CLOCK_SECOND_N = (1, 0.15, 1)
CLOCK_SECOND_P = (2, 0.15, 1)
PRECHARGE = (1, 0.15, 1)
CROSS_P = (4, 0.5, 1)
CROSS_N = (4, 0.5, 1)
INPUT_PAIR = (40, 0.5, 8)
TAIL = (1, 0.3, 1)
LATCH_BUFFER_N = (1, 0.15, 1)
LATCH_BUFFER_P = (0.42, 0.15, 1)
HOLD_N = (0.5, 0.15, 1)
HOLD_P = (1, 0.15, 1)
OUTPUT_N = (1, 0.15, 1)
OUTPUT_P = (2, 0.15, 1)

ROW_PULL_UP, ROW_REGENERATION, ROW_INPUT, ROW_TAIL = -700, -540, -380, -220

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "INP"),
         ("ipin", "INN"), ("opin", "OUT")]

if len(sys.argv) != 2:
    sys.exit("usage: comparator.py OUTPUT")

sheet = Sheet()
for i, (kind, net) in enumerate(PORTS):
    sheet.port(kind, net, i + 1, -1050, -700 + 40 * i)

sheet.text("Typed out by xschem/generate/comparator.py;\nedit the script, not this sheet",
           -1130, -860)

# CLOCK BUFFER
sheet.fet("pfet", "Mclock_p1", -750, ROW_REGENERATION, CLOCK_FIRST_P,
          dict(D="clock_n", G="CLK", S="VDD", B="VDD"))
sheet.fet("nfet", "Mclock_n1", -750, ROW_INPUT, CLOCK_FIRST_N,
          dict(D="clock_n", G="CLK", S="VSS", B="VSS"))
sheet.fet("pfet", "Mclock_p2", -470, ROW_REGENERATION, CLOCK_SECOND_P,
          dict(D="clock", G="clock_n", S="VDD", B="VDD"))
sheet.fet("nfet", "Mclock_n2", -470, ROW_INPUT, CLOCK_SECOND_N,
          dict(D="clock", G="clock_n", S="VSS", B="VSS"))
sheet.text("clock buffer: one small gate\non CLK, sharp edges for\nthe tail and the resets",
           -800, -250)

# STRONGARM
# INP side left, INN side mirrored
sheet.fet("pfet", "Mprecharge_latch_p", 0, ROW_PULL_UP, PRECHARGE,
          dict(D="latch_p", G="clock", S="VDD", B="VDD"))
sheet.fet("pfet", "Mcross_p", 270, ROW_PULL_UP, CROSS_P,
          dict(D="latch_p", G="latch_n", S="VDD", B="VDD"))
sheet.fet("pfet", "Mcross_n", 600, ROW_PULL_UP, CROSS_P,
          dict(D="latch_n", G="latch_p", S="VDD", B="VDD"), mirrored=True)
sheet.fet("pfet", "Mprecharge_latch_n", 870, ROW_PULL_UP, PRECHARGE,
          dict(D="latch_n", G="clock", S="VDD", B="VDD"), mirrored=True)

sheet.fet("pfet", "Mprecharge_drain_p", 0, ROW_REGENERATION, PRECHARGE,
          dict(D="drain_p", G="clock", S="VDD", B="VDD"))
sheet.fet("nfet", "Mregen_p", 270, ROW_REGENERATION, CROSS_N,
          dict(D="latch_p", G="latch_n", S="drain_p", B="VSS"))
sheet.fet("nfet", "Mregen_n", 600, ROW_REGENERATION, CROSS_N,
          dict(D="latch_n", G="latch_p", S="drain_n", B="VSS"), mirrored=True)
sheet.fet("pfet", "Mprecharge_drain_n", 870, ROW_REGENERATION, PRECHARGE,
          dict(D="drain_n", G="clock", S="VDD", B="VDD"), mirrored=True)

sheet.fet("nfet", "Minput_p", 270, ROW_INPUT, INPUT_PAIR,
          dict(D="drain_p", G="INP", S="tail", B="VSS"))
sheet.fet("nfet", "Minput_n", 600, ROW_INPUT, INPUT_PAIR,
          dict(D="drain_n", G="INN", S="tail", B="VSS"), mirrored=True)
sheet.fet("nfet", "Mtail", 435, ROW_TAIL, TAIL,
          dict(D="tail", G="clock", S="VSS", B="VSS"))

sheet.text("resets at minimum size,\nthe precharge lasts 50 ns", -60, -860)
sheet.text("latch pairs 2 um2 each, their offset\nis divided by the input pair gain", 300, -860)
sheet.text("input pair 20 um2 each\nfor 1.2 mV offset sigma", 100, -130)
sheet.text("weak tail: decisions in 1.2 to\n2.8 ns, less kickback and droop", 520, -130)

# LATCH OUTPUT BUFFERS
sheet.fet("pfet", "Mset_p", 1200, ROW_PULL_UP, LATCH_BUFFER_P,
          dict(D="set", G="latch_p", S="VDD", B="VDD"))
sheet.fet("nfet", "Mset_n", 1200, ROW_REGENERATION, LATCH_BUFFER_N,
          dict(D="set", G="latch_p", S="VSS", B="VSS"))
sheet.fet("pfet", "Mreset_p", 1200, ROW_INPUT, LATCH_BUFFER_P,
          dict(D="reset", G="latch_n", S="VDD", B="VDD"))
sheet.fet("nfet", "Mreset_n", 1200, ROW_TAIL, LATCH_BUFFER_N,
          dict(D="reset", G="latch_n", S="VSS", B="VSS"))
sheet.text("equal loads on latch_p and latch_n\nwhatever is held; low threshold so\n"
           "the common droop does not trip them", 1080, -130)

# SET-RESET LATCH
# two NOR gates
sheet.fet("pfet", "Mhold_p1", 1550, ROW_PULL_UP, HOLD_P,
          dict(D="hold_stack", G="reset", S="VDD", B="VDD"))
sheet.fet("pfet", "Mhold_p2", 1550, ROW_REGENERATION, HOLD_P,
          dict(D="hold", G="hold_n", S="hold_stack", B="VDD"))
sheet.fet("nfet", "Mhold_n1", 1550, ROW_INPUT, HOLD_N,
          dict(D="hold", G="reset", S="VSS", B="VSS"))
sheet.fet("nfet", "Mhold_n2", 1550, ROW_TAIL, HOLD_N,
          dict(D="hold", G="hold_n", S="VSS", B="VSS"))
sheet.fet("pfet", "Mhold_n_p1", 1870, ROW_PULL_UP, HOLD_P,
          dict(D="hold_n_stack", G="set", S="VDD", B="VDD"))
sheet.fet("pfet", "Mhold_n_p2", 1870, ROW_REGENERATION, HOLD_P,
          dict(D="hold_n", G="hold", S="hold_n_stack", B="VDD"))
sheet.fet("nfet", "Mhold_n_n1", 1870, ROW_INPUT, HOLD_N,
          dict(D="hold_n", G="set", S="VSS", B="VSS"))
sheet.fet("nfet", "Mhold_n_n2", 1870, ROW_TAIL, HOLD_N,
          dict(D="hold_n", G="hold", S="VSS", B="VSS"))
sheet.text("NOR set-reset latch, logic sizes;\nholds while set and reset are low", 1530, -130)

# OUTPUT INVERTER
sheet.fet("pfet", "Mout_p", 2200, ROW_REGENERATION, OUTPUT_P,
          dict(D="OUT", G="hold_n", S="VDD", B="VDD"))
sheet.fet("nfet", "Mout_n", 2200, ROW_INPUT, OUTPUT_N,
          dict(D="OUT", G="hold_n", S="VSS", B="VSS"))
sheet.text("output inverter\ndrives the logic", 2180, -300)

sheet.write(sys.argv[1])
