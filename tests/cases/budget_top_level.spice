XMN y a 0 0 sg13_lv_nmos w=1u l=0.13u
