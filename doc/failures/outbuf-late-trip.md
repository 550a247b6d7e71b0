# outbuf: level shifter tripped near the top of the ring swing

The first outbuf used w=1u l=0.13u pull-down devices against w=0.3u l=0.13u keepers, with the output taken from the slow side of the level shifter. Its output edge came 385 ps after the ring crossing. The shifter only flipped when its input reached about 0.8 V, because in this kit a 0.13 um NMOS has a higher threshold than a 0.26 um one (10 uA against 24 uA per um at 0.55 V), and the keeper held out until then.

The pull-down devices were moved to l=0.26u, the keepers to w=0.3u l=0.5u, and the output chain now starts from the node that the pull-down drives, so every output rising edge follows a pull-down. The delay fell to about 270 ps.
