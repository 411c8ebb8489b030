*******************************************************************************
* codes_step.spice  Code sequence of the step bench (generated)
*******************************************************************************
* Written by scripts/gen_code_pwl.py, do not edit. Codes 0, 36, 8, 44, 16, 52, 24, 60, 32, 4, 40, 12, 48, 20, 56, 28,
* one a 5 ns slot from 0 ns, each captured at 2.5 + 5n ns.
.subckt codes_step code5 code4 code3 code2 code1 code0
VC5 c5 0 PWL(0.000n {0*vdd_logic} 5.000n {0*vdd_logic} 5.050n {1*vdd_logic} 10.000n {1*vdd_logic} 10.050n {0*vdd_logic} 15.000n {0*vdd_logic} 15.050n {1*vdd_logic} 20.000n {1*vdd_logic} 20.050n {0*vdd_logic} 25.000n {0*vdd_logic} 25.050n {1*vdd_logic} 30.000n {1*vdd_logic} 30.050n {0*vdd_logic} 35.000n {0*vdd_logic} 35.050n {1*vdd_logic} 45.000n {1*vdd_logic} 45.050n {0*vdd_logic} 50.000n {0*vdd_logic} 50.050n {1*vdd_logic} 55.000n {1*vdd_logic} 55.050n {0*vdd_logic} 60.000n {0*vdd_logic} 60.050n {1*vdd_logic} 65.000n {1*vdd_logic} 65.050n {0*vdd_logic} 70.000n {0*vdd_logic} 70.050n {1*vdd_logic} 75.000n {1*vdd_logic} 75.050n {0*vdd_logic})
RC5 c5 code5 50
VC4 c4 0 PWL(0.000n {0*vdd_logic} 20.000n {0*vdd_logic} 20.050n {1*vdd_logic} 40.000n {1*vdd_logic} 40.050n {0*vdd_logic} 60.000n {0*vdd_logic} 60.050n {1*vdd_logic})
RC4 c4 code4 50
VC3 c3 0 PWL(0.000n {0*vdd_logic} 10.000n {0*vdd_logic} 10.050n {1*vdd_logic} 20.000n {1*vdd_logic} 20.050n {0*vdd_logic} 30.000n {0*vdd_logic} 30.050n {1*vdd_logic} 40.000n {1*vdd_logic} 40.050n {0*vdd_logic} 50.000n {0*vdd_logic} 50.050n {1*vdd_logic} 60.000n {1*vdd_logic} 60.050n {0*vdd_logic} 70.000n {0*vdd_logic} 70.050n {1*vdd_logic})
RC3 c3 code3 50
VC2 c2 0 PWL(0.000n {0*vdd_logic} 5.000n {0*vdd_logic} 5.050n {1*vdd_logic} 10.000n {1*vdd_logic} 10.050n {0*vdd_logic} 15.000n {0*vdd_logic} 15.050n {1*vdd_logic} 20.000n {1*vdd_logic} 20.050n {0*vdd_logic} 25.000n {0*vdd_logic} 25.050n {1*vdd_logic} 30.000n {1*vdd_logic} 30.050n {0*vdd_logic} 35.000n {0*vdd_logic} 35.050n {1*vdd_logic} 40.000n {1*vdd_logic} 40.050n {0*vdd_logic} 45.000n {0*vdd_logic} 45.050n {1*vdd_logic} 50.000n {1*vdd_logic} 50.050n {0*vdd_logic} 55.000n {0*vdd_logic} 55.050n {1*vdd_logic} 60.000n {1*vdd_logic} 60.050n {0*vdd_logic} 65.000n {0*vdd_logic} 65.050n {1*vdd_logic} 70.000n {1*vdd_logic} 70.050n {0*vdd_logic} 75.000n {0*vdd_logic} 75.050n {1*vdd_logic})
RC2 c2 code2 50
VC1 c1 0 PWL(0.000n {0*vdd_logic})
RC1 c1 code1 50
VC0 c0 0 PWL(0.000n {0*vdd_logic})
RC0 c0 code0 50
.ends codes_step
