* made-up core model card
.model demo_nfet nmos level=54 toxe='toxe_n'
