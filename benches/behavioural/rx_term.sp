* rx_term, behavioural
.subckt rx_term rxp rxn vcm vss
Rp rxp vcm 50 $ one leg of 100 ohm
Rn rxn vcm 50 $ one leg of 100 ohm
Ccm vcm vss 2p $ centre-tap capacitor of the block
.ends rx_term
