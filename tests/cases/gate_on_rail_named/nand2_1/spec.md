# a nand2 with B tied high: the gate-on-rail check passes it, its spec naming both devices and why

| Gate on a rail | XMN2, XMP2 — B held at 1 inside the cell, a test of the check and not a library cell |
