"""Writes the start switches of the floating nodes.

python3 benches/start_at_vcm.py > benches/start_at_vcm.inc
python3 benches/start_at_vcm.py --skip xsinci.xbank0_ > benches/start_at_vcm_settle.inc
"""

import argparse

SAMPLER = ["xsamp.decp", "xsamp.decn", "xsamp.hip", "xsamp.hin", "xsamp.hqp", "xsamp.hqn"]
LINES = ["i0p", "i0n", "i1p", "i1n", "q0p", "q0n", "q1p", "q1n"]
OUTPUTS = ["filt_ip", "filt_in", "filt_qp", "filt_qn"]
GROUPS = {0: "ab", 1: "ab", 2: "ab", 3: "a"}

HEADER = """\
* written by benches/start_at_vcm.py{arguments}; edit the script, not this file

* the nodes that only off switches reach (cells, history capacitors, sampling lines) are all but
* floating in the operating point, which then fails on the extracted bank at the cold corners, and
* ngspice's 10 us pseudo-transient fallback leaves the LNTA gates short of their 5 us bias time
* constant. KLU and 1 Gohm from every node to ground make it converge. The shunt drains at most
* 1.4e-4 of a cell's charge over its longest hold.
.option klu rshunt=1e9

* floating nodes of the sampling network start at vcm
* reached only through switches and coupling capacitors, they sit near 0 V in the operating point,
* and the first resets of 25 pF of cells then pull vcm down by 80 mV, which its divider restores
* only over microseconds; ideal switches hold every such node at the bias block's vcm in the
* operating point and open at 1 ns

vstart start 0 pwl(0 1 1n 1 1.03n 0)
.model start_switch sw(vt=0.5 ron=100 roff=1e15)
"""


def nodes():
    yield from SAMPLER
    yield from LINES
    yield from OUTPUTS
    for path in "iq":
        for bank in range(3):
            for cell, groups in GROUPS.items():
                for group in groups:
                    for side in "pn":
                        yield f"xsinc{path}.xbank{bank}_xc{cell}_{group}{side}"


def main():
    arguments = argparse.ArgumentParser(description="Start switches of the floating nodes, to stdout.")
    arguments.add_argument("--skip", help="leave out the nodes whose names start with this")
    options = arguments.parse_args()
    print(HEADER.format(arguments=f" --skip {options.skip}" if options.skip else ""))
    for index, node in enumerate(nodes()):
        if options.skip and node.startswith(options.skip):
            continue
        print(f"sstart{index} xdut.{node} xdut.vcm start 0 start_switch")


if __name__ == "__main__":
    main()
