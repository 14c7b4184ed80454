* UNIT AND BINARY GROUPS
* Every unit is its own cap_cmim instance so that each one takes its own
* mismatch draw. A group holds two of the group below, never an m= copy.
.subckt cdac_u1 TOP BOT
xc TOP BOT cap_cmim w=1.8u l=1.8u $ 5.15 fF, sigma 0.56% from the kit statistics
.ends cdac_u1

.subckt cdac_u2 TOP BOT
xa TOP BOT cdac_u1
xb TOP BOT cdac_u1
.ends cdac_u2

.subckt cdac_u4 TOP BOT
xa TOP BOT cdac_u2
xb TOP BOT cdac_u2
.ends cdac_u4

.subckt cdac_u8 TOP BOT
xa TOP BOT cdac_u4
xb TOP BOT cdac_u4
.ends cdac_u8

.subckt cdac_u16 TOP BOT
xa TOP BOT cdac_u8
xb TOP BOT cdac_u8
.ends cdac_u16

.subckt cdac_u32 TOP BOT
xa TOP BOT cdac_u16
xb TOP BOT cdac_u16
.ends cdac_u32

.subckt cdac_u64 TOP BOT
xa TOP BOT cdac_u32
xb TOP BOT cdac_u32
.ends cdac_u64

.subckt cdac_u128 TOP BOT
xa TOP BOT cdac_u64
xb TOP BOT cdac_u64
.ends cdac_u128

.subckt cdac_u256 TOP BOT
xa TOP BOT cdac_u128
xb TOP BOT cdac_u128
.ends cdac_u256

.subckt cdac_u512 TOP BOT
xa TOP BOT cdac_u256
xb TOP BOT cdac_u256
.ends cdac_u512

* ARRAY
.subckt cdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT
xb9 TOP B9 cdac_u512
xb8 TOP B8 cdac_u256
xb7 TOP B7 cdac_u128
xb6 TOP B6 cdac_u64
xb5 TOP B5 cdac_u32
xb4 TOP B4 cdac_u16
xb3 TOP B3 cdac_u8
xb2 TOP B2 cdac_u4
xb1 TOP B1 cdac_u2
xb0 TOP B0 cdac_u1
xbt TOP BT cdac_u1
.ends cdac
