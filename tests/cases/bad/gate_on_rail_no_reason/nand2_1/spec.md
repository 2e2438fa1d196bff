# a nand2 with B tied high

| Gate on a rail | XMN2, XMP2 |
