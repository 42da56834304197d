* Cerap enables
.subckt ctl TEST REF_OK EN ENB RUN RUNB VRECT VSS

* RUN follows not TEST
xrun_n RUN TEST VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, L rated for the full rail
xrun_p RUN TEST VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS, L rated for the full rail
xrunb_n RUNB RUN VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives gates only
xrunb_p RUNB RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS for equal edges

* ENB is not (RUN and REF_OK)
xnand_na ENB RUN nand_mid VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair twice the minimum to match one pMOS
xnand_nb nand_mid REF_OK VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xnand_na
xnand_pa ENB RUN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one parallel pMOS pulls up alone
xnand_pb ENB REF_OK VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xnand_pa
xen_n EN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives about 30 fF of wire and gates
xen_p EN ENB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nMOS for equal edges
.ends ctl
