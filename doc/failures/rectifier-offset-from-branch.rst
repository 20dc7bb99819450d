Gate offset charged from the opposite branch is too small
========================================================

A diode from the opposite branch gave only 0.10 to 0.14 V of gate offset. The switch
nodes are clamped between the stage rails, so a gate charged from them through a diode
cannot rise above the rail by more than the swing less a diode drop.

Fix: each gate is charged by a MOS switch gated by the other node, which conducts
without losing a threshold, and the offset is taken from the switch nodes themselves.
