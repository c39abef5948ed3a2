* Ring NAND

.subckt ring_nand a b y vddv vss beta=1
* beta scales the gate against its ring neighbours and sets the sign and size of its shrink
* series NMOS at twice the inverter width, ring input on top so the static input holds node m at ground
xna y a m vss sg13_lv_nmos w={2.0u*beta} l=0.2u as={0.34u*2.0u*beta} ad={0.19u*2.0u*beta} ps={2*(2.0u*beta+0.34u)} pd={2.0u*beta+0.38u}
xnb m b vss vss sg13_lv_nmos w={2.0u*beta} l=0.2u as={0.19u*2.0u*beta} ad={0.34u*2.0u*beta} ps={2.0u*beta+0.38u} pd={2*(2.0u*beta+0.34u)}
* parallel PMOS at the inverter width, sharing the output diffusion
xpa y a vddv vddv sg13_lv_pmos w={4.0u*beta} l=0.2u as={0.34u*4.0u*beta} ad={0.19u*4.0u*beta} ps={2*(4.0u*beta+0.34u)} pd={4.0u*beta+0.38u}
xpb y b vddv vddv sg13_lv_pmos w={4.0u*beta} l=0.2u as={0.34u*4.0u*beta} ad={0.19u*4.0u*beta} ps={2*(4.0u*beta+0.34u)} pd={4.0u*beta+0.38u}
.ends ring_nand
