* ----------------------------------------------------------------------------
* coil.spice : pi model of the 2.0 nH tank coil
* ----------------------------------------------------------------------------
* The coil is not a kit device and stays outside the IP's blocks, so its model
* is ideal elements. Series loss sets Q = 10 at 2.0 GHz.
.subckt coil tank_p tank_n vss
Lcoil  tank_p  mid     2.0n     $ 3.17 pF tank at 2.0 GHz
Rloss  mid     tank_n  2.513    $ 2*pi*2.0G*2.0n/10
Cend_p tank_p  vss     40f      $ oxide to substrate, each end
Cend_n tank_n  vss     40f
.ends coil
