NAND share of the shrink
========================

Written by ``make nand-share`` (scripts/nand_share.py) from the extracted core of commit 3119cb3.
Both decks are ring decks of the core alone at trim code 128, tt, 1.2 V and 27 C, and give the
mean shrink of passes 2 to 22 of a 1.6 ns pulse at ring node n16 with a 20 ps step. The
second deck is a copy of the extracted netlist in which the eight devices of NAND A and NAND B
are scaled back to the width of their neighbours (beta 1), with their wiring unchanged.

===========================================  ==========  =======
Core                                         r (ps)      CPU (s)
===========================================  ==========  =======
As designed, NAND A beta 3.3, NAND B beta 2  14.04       86
Both NANDs at beta 1                         3.77        88
===========================================  ==========  =======

The NANDs' width ratio carries 73% of the shrink at the middle code on the nominal die.
