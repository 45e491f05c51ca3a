# Oscillator design notes

The oscillator is an NMOS cross-coupled pair on the off-chip coil. Two switched-tail devices, with their gates AC-coupled to the tank, pass the tail current in narrow pulses around the peaks of their own side. They share a source node held by a large capacitor, and a current sink sets only the average of their current. A cascode tail on the same sink serves the constant mode. An amplitude loop (peak detector, replica, integrator) sets the sink current. The varactor is AC-coupled to the tank and biased from vss-referred nodes on both sides, its channel node driven by a unity-gain buffer from vtune.

This note is being rewritten for the redesign. The sections below hold what a bench that uses the oscillator needs now.

## Probe points

Instance and node names inside `vco` (prefix them with the instance name of the oscillator, for example `xdut.` or `xip.xvco.`).

| What | Name | Meaning |
|---|---|---|
| switched-tail devices | `xt1`, `xt2` | drains on `vs`, sources on `vsw`, gates `gt1` (from tank_p) and `gt2` (from tank_n) |
| constant-tail device | `xt3` | drain on `vs`, source on `vcon`, gate `vcg` |
| tail channel current | `@n.<inst>.xt1.nsg13_lv_nmos[ids]` and likewise `xt2`, `xt3` | sum of the three is the tail current |
| pair common source | `vs` | drains of the tail devices |
| switched-tail source | `vsw` | 5 pF to vss, sink through `xensw` |
| sink | `xsink` | drain `vsink`, gate `vmir` (mirror input `xsd`) |
| tail enables | `en_sw`, `en_con` | gates of `xensw` and `xencon` |
| varactor buffer output | `vvar` | channel node of the varactors `xv1`, `xv2` |
| varactor gate bias | `vg`, and the gates `vgp`, `vgn` | vss-referred |
| amplitude loop control | `vctl` | integrator output; the sink current falls as vctl rises |
| peak detector | `vpk` (detector), `vrep` (replica) | the loop holds vpk at vrep |
| tail-gate bias | `vgt` | DC level of `gt1` and `gt2` |

The channel current of a PSP device is read with `save @n.<inst>.xt1.nsg13_lv_nmos[ids]` before the run. The drain terminal current is not the channel current: it carries the displacement current of the drain junction and of the overlap, about 1 mA at 12 GHz.
