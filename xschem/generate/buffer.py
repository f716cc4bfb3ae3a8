import sys

from schematic import Sheet

# SIZES, W L nf
FOLLOWER = (96, 0.15, 16)
TAIL = (36, 0.25, 12)

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "OUT"), ("ipin", "VBIAS")]

if len(sys.argv) != 2:
    sys.exit("usage: buffer.py OUTPUT")

sheet = Sheet()
for i, (kind, net) in enumerate(PORTS):
    sheet.port(kind, net, i + 1, -560, -520 + 40 * i)

sheet.text("Typed out by xschem/generate/buffer.py;\nedit the script, not this sheet",
           -640, -600)

sheet.fet("nfet", "Mfollower", 0, -420, FOLLOWER, dict(D="VDD", G="IN", S="OUT", B="VSS"))
sheet.fet("nfet", "Mtail", 0, -200, TAIL, dict(D="OUT", G="VBIAS", S="VSS", B="VSS"))
sheet.capacitor("Cwire_in", -250, -300, "5f", dict(P="IN", M="VSS"))
sheet.capacitor("Cwire_out", 520, -300, "10f", dict(P="OUT", M="VSS"))

sheet.text("16 fingers of 6 um at L 0.15:\ngain 0.75 or more into the\nmixer load, 65 fF at IN",
           180, -470)
sheet.text("12 of the 48 fingers of M1\nat its gate voltage: 1 mA", 180, -230)
sheet.text("wire estimate,\nLNA output to gate", -330, -225)
sheet.text("wire estimate,\nfollower, tail and port", 450, -225)

sheet.write(sys.argv[1])
