* Filter and replica capacitors
* Written by cells/size_caps.py --write from the square MIMs that the array replaces.

.subckt caps n1p n1n outp outn capp capn vss

* node 1 floating halves, plates swapped
xc1a_1 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_2 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_3 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_4 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_5 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_6 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_7 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_8 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_9 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_10 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_11 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_12 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_13 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_14 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_15 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_16 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_17 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_18 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_19 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_20 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_21 n1p n1n cap_cmim w=6.71u l=6.71u
xc1a_22 n1p n1n cap_cmim w=6.71u l=6.71u
xc1b_1 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_2 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_3 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_4 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_5 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_6 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_7 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_8 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_9 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_10 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_11 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_12 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_13 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_14 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_15 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_16 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_17 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_18 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_19 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_20 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_21 n1n n1p cap_cmim w=6.71u l=6.71u
xc1b_22 n1n n1p cap_cmim w=6.71u l=6.71u

* node 1 grounded
xc1p_1 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_2 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_3 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_4 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_5 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_6 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_7 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_8 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_9 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_10 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_11 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_12 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_13 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_14 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_15 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_16 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_17 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_18 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_19 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_20 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_21 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_22 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_23 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_24 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_25 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_26 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_27 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_28 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_29 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_30 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_31 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_32 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_33 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_34 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_35 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_36 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_37 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_38 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_39 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_40 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_41 n1p vss cap_cmim w=6.71u l=6.71u
xc1p_42 n1p vss cap_cmim w=6.71u l=6.71u
xc1n_1 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_2 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_3 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_4 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_5 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_6 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_7 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_8 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_9 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_10 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_11 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_12 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_13 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_14 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_15 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_16 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_17 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_18 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_19 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_20 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_21 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_22 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_23 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_24 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_25 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_26 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_27 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_28 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_29 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_30 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_31 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_32 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_33 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_34 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_35 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_36 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_37 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_38 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_39 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_40 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_41 n1n vss cap_cmim w=6.71u l=6.71u
xc1n_42 n1n vss cap_cmim w=6.71u l=6.71u

* node 2 floating halves, plates swapped
xc2a_1 outp outn cap_cmim w=6.71u l=6.71u
xc2a_2 outp outn cap_cmim w=6.71u l=6.71u
xc2a_3 outp outn cap_cmim w=6.71u l=6.71u
xc2a_4 outp outn cap_cmim w=6.71u l=6.71u
xc2a_5 outp outn cap_cmim w=6.71u l=6.71u
xc2a_6 outp outn cap_cmim w=6.71u l=6.71u
xc2a_7 outp outn cap_cmim w=6.71u l=6.71u
xc2a_8 outp outn cap_cmim w=6.71u l=6.71u
xc2a_9 outp outn cap_cmim w=6.71u l=6.71u
xc2a_10 outp outn cap_cmim w=6.71u l=6.71u
xc2a_11 outp outn cap_cmim w=6.71u l=6.71u
xc2a_12 outp outn cap_cmim w=6.71u l=6.71u
xc2a_13 outp outn cap_cmim w=6.71u l=6.71u
xc2a_14 outp outn cap_cmim w=6.71u l=6.71u
xc2a_15 outp outn cap_cmim w=6.71u l=6.71u
xc2a_16 outp outn cap_cmim w=6.71u l=6.71u
xc2a_17 outp outn cap_cmim w=6.71u l=6.71u
xc2a_18 outp outn cap_cmim w=6.71u l=6.71u
xc2a_19 outp outn cap_cmim w=6.71u l=6.71u
xc2a_20 outp outn cap_cmim w=6.71u l=6.71u
xc2a_21 outp outn cap_cmim w=6.71u l=6.71u
xc2a_22 outp outn cap_cmim w=6.71u l=6.71u
xc2a_23 outp outn cap_cmim w=6.71u l=6.71u
xc2a_24 outp outn cap_cmim w=6.71u l=6.71u
xc2a_25 outp outn cap_cmim w=6.71u l=6.71u
xc2a_26 outp outn cap_cmim w=6.71u l=6.71u
xc2a_27 outp outn cap_cmim w=6.71u l=6.71u
xc2a_28 outp outn cap_cmim w=6.71u l=6.71u
xc2a_29 outp outn cap_cmim w=6.71u l=6.71u
xc2a_30 outp outn cap_cmim w=6.71u l=6.71u
xc2a_31 outp outn cap_cmim w=6.71u l=6.71u
xc2a_32 outp outn cap_cmim w=6.71u l=6.71u
xc2a_33 outp outn cap_cmim w=6.71u l=6.71u
xc2a_34 outp outn cap_cmim w=6.71u l=6.71u
xc2a_35 outp outn cap_cmim w=6.71u l=6.71u
xc2a_36 outp outn cap_cmim w=6.71u l=6.71u
xc2a_37 outp outn cap_cmim w=6.71u l=6.71u
xc2a_38 outp outn cap_cmim w=6.71u l=6.71u
xc2a_39 outp outn cap_cmim w=6.71u l=6.71u
xc2a_40 outp outn cap_cmim w=6.71u l=6.71u
xc2a_41 outp outn cap_cmim w=6.71u l=6.71u
xc2a_42 outp outn cap_cmim w=6.71u l=6.71u
xc2a_43 outp outn cap_cmim w=6.71u l=6.71u
xc2a_44 outp outn cap_cmim w=6.71u l=6.71u
xc2a_45 outp outn cap_cmim w=6.71u l=6.71u
xc2a_46 outp outn cap_cmim w=6.71u l=6.71u
xc2a_47 outp outn cap_cmim w=6.71u l=6.71u
xc2a_48 outp outn cap_cmim w=6.71u l=6.71u
xc2a_49 outp outn cap_cmim w=6.71u l=6.71u
xc2a_50 outp outn cap_cmim w=6.71u l=6.71u
xc2a_51 outp outn cap_cmim w=6.71u l=6.71u
xc2a_52 outp outn cap_cmim w=6.71u l=6.71u
xc2a_53 outp outn cap_cmim w=6.71u l=6.71u
xc2a_54 outp outn cap_cmim w=6.71u l=6.71u
xc2a_55 outp outn cap_cmim w=6.71u l=6.71u
xc2a_56 outp outn cap_cmim w=6.71u l=6.71u
xc2a_57 outp outn cap_cmim w=6.71u l=6.71u
xc2a_58 outp outn cap_cmim w=6.71u l=6.71u
xc2a_59 outp outn cap_cmim w=6.71u l=6.71u
xc2a_60 outp outn cap_cmim w=6.71u l=6.71u
xc2a_61 outp outn cap_cmim w=6.71u l=6.71u
xc2a_62 outp outn cap_cmim w=6.71u l=6.71u
xc2a_63 outp outn cap_cmim w=6.71u l=6.71u
xc2a_64 outp outn cap_cmim w=6.71u l=6.71u
xc2a_65 outp outn cap_cmim w=6.71u l=6.71u
xc2a_66 outp outn cap_cmim w=6.71u l=6.71u
xc2b_1 outn outp cap_cmim w=6.71u l=6.71u
xc2b_2 outn outp cap_cmim w=6.71u l=6.71u
xc2b_3 outn outp cap_cmim w=6.71u l=6.71u
xc2b_4 outn outp cap_cmim w=6.71u l=6.71u
xc2b_5 outn outp cap_cmim w=6.71u l=6.71u
xc2b_6 outn outp cap_cmim w=6.71u l=6.71u
xc2b_7 outn outp cap_cmim w=6.71u l=6.71u
xc2b_8 outn outp cap_cmim w=6.71u l=6.71u
xc2b_9 outn outp cap_cmim w=6.71u l=6.71u
xc2b_10 outn outp cap_cmim w=6.71u l=6.71u
xc2b_11 outn outp cap_cmim w=6.71u l=6.71u
xc2b_12 outn outp cap_cmim w=6.71u l=6.71u
xc2b_13 outn outp cap_cmim w=6.71u l=6.71u
xc2b_14 outn outp cap_cmim w=6.71u l=6.71u
xc2b_15 outn outp cap_cmim w=6.71u l=6.71u
xc2b_16 outn outp cap_cmim w=6.71u l=6.71u
xc2b_17 outn outp cap_cmim w=6.71u l=6.71u
xc2b_18 outn outp cap_cmim w=6.71u l=6.71u
xc2b_19 outn outp cap_cmim w=6.71u l=6.71u
xc2b_20 outn outp cap_cmim w=6.71u l=6.71u
xc2b_21 outn outp cap_cmim w=6.71u l=6.71u
xc2b_22 outn outp cap_cmim w=6.71u l=6.71u
xc2b_23 outn outp cap_cmim w=6.71u l=6.71u
xc2b_24 outn outp cap_cmim w=6.71u l=6.71u
xc2b_25 outn outp cap_cmim w=6.71u l=6.71u
xc2b_26 outn outp cap_cmim w=6.71u l=6.71u
xc2b_27 outn outp cap_cmim w=6.71u l=6.71u
xc2b_28 outn outp cap_cmim w=6.71u l=6.71u
xc2b_29 outn outp cap_cmim w=6.71u l=6.71u
xc2b_30 outn outp cap_cmim w=6.71u l=6.71u
xc2b_31 outn outp cap_cmim w=6.71u l=6.71u
xc2b_32 outn outp cap_cmim w=6.71u l=6.71u
xc2b_33 outn outp cap_cmim w=6.71u l=6.71u
xc2b_34 outn outp cap_cmim w=6.71u l=6.71u
xc2b_35 outn outp cap_cmim w=6.71u l=6.71u
xc2b_36 outn outp cap_cmim w=6.71u l=6.71u
xc2b_37 outn outp cap_cmim w=6.71u l=6.71u
xc2b_38 outn outp cap_cmim w=6.71u l=6.71u
xc2b_39 outn outp cap_cmim w=6.71u l=6.71u
xc2b_40 outn outp cap_cmim w=6.71u l=6.71u
xc2b_41 outn outp cap_cmim w=6.71u l=6.71u
xc2b_42 outn outp cap_cmim w=6.71u l=6.71u
xc2b_43 outn outp cap_cmim w=6.71u l=6.71u
xc2b_44 outn outp cap_cmim w=6.71u l=6.71u
xc2b_45 outn outp cap_cmim w=6.71u l=6.71u
xc2b_46 outn outp cap_cmim w=6.71u l=6.71u
xc2b_47 outn outp cap_cmim w=6.71u l=6.71u
xc2b_48 outn outp cap_cmim w=6.71u l=6.71u
xc2b_49 outn outp cap_cmim w=6.71u l=6.71u
xc2b_50 outn outp cap_cmim w=6.71u l=6.71u
xc2b_51 outn outp cap_cmim w=6.71u l=6.71u
xc2b_52 outn outp cap_cmim w=6.71u l=6.71u
xc2b_53 outn outp cap_cmim w=6.71u l=6.71u
xc2b_54 outn outp cap_cmim w=6.71u l=6.71u
xc2b_55 outn outp cap_cmim w=6.71u l=6.71u
xc2b_56 outn outp cap_cmim w=6.71u l=6.71u
xc2b_57 outn outp cap_cmim w=6.71u l=6.71u
xc2b_58 outn outp cap_cmim w=6.71u l=6.71u
xc2b_59 outn outp cap_cmim w=6.71u l=6.71u
xc2b_60 outn outp cap_cmim w=6.71u l=6.71u
xc2b_61 outn outp cap_cmim w=6.71u l=6.71u
xc2b_62 outn outp cap_cmim w=6.71u l=6.71u
xc2b_63 outn outp cap_cmim w=6.71u l=6.71u
xc2b_64 outn outp cap_cmim w=6.71u l=6.71u
xc2b_65 outn outp cap_cmim w=6.71u l=6.71u
xc2b_66 outn outp cap_cmim w=6.71u l=6.71u

* node 2 grounded
xc2p_1 outp vss cap_cmim w=6.71u l=6.71u
xc2p_2 outp vss cap_cmim w=6.71u l=6.71u
xc2p_3 outp vss cap_cmim w=6.71u l=6.71u
xc2p_4 outp vss cap_cmim w=6.71u l=6.71u
xc2p_5 outp vss cap_cmim w=6.71u l=6.71u
xc2p_6 outp vss cap_cmim w=6.71u l=6.71u
xc2p_7 outp vss cap_cmim w=6.71u l=6.71u
xc2p_8 outp vss cap_cmim w=6.71u l=6.71u
xc2p_9 outp vss cap_cmim w=6.71u l=6.71u
xc2p_10 outp vss cap_cmim w=6.71u l=6.71u
xc2p_11 outp vss cap_cmim w=6.71u l=6.71u
xc2p_12 outp vss cap_cmim w=6.71u l=6.71u
xc2p_13 outp vss cap_cmim w=6.71u l=6.71u
xc2p_14 outp vss cap_cmim w=6.71u l=6.71u
xc2n_1 outn vss cap_cmim w=6.71u l=6.71u
xc2n_2 outn vss cap_cmim w=6.71u l=6.71u
xc2n_3 outn vss cap_cmim w=6.71u l=6.71u
xc2n_4 outn vss cap_cmim w=6.71u l=6.71u
xc2n_5 outn vss cap_cmim w=6.71u l=6.71u
xc2n_6 outn vss cap_cmim w=6.71u l=6.71u
xc2n_7 outn vss cap_cmim w=6.71u l=6.71u
xc2n_8 outn vss cap_cmim w=6.71u l=6.71u
xc2n_9 outn vss cap_cmim w=6.71u l=6.71u
xc2n_10 outn vss cap_cmim w=6.71u l=6.71u
xc2n_11 outn vss cap_cmim w=6.71u l=6.71u
xc2n_12 outn vss cap_cmim w=6.71u l=6.71u
xc2n_13 outn vss cap_cmim w=6.71u l=6.71u
xc2n_14 outn vss cap_cmim w=6.71u l=6.71u

* replica floating halves, plates swapped
xcra_1 capp capn cap_cmim w=6.71u l=6.71u
xcra_2 capp capn cap_cmim w=6.71u l=6.71u
xcra_3 capp capn cap_cmim w=6.71u l=6.71u
xcra_4 capp capn cap_cmim w=6.71u l=6.71u
xcra_5 capp capn cap_cmim w=6.71u l=6.71u
xcra_6 capp capn cap_cmim w=6.71u l=6.71u
xcra_7 capp capn cap_cmim w=6.71u l=6.71u
xcra_8 capp capn cap_cmim w=6.71u l=6.71u
xcra_9 capp capn cap_cmim w=6.71u l=6.71u
xcra_10 capp capn cap_cmim w=6.71u l=6.71u
xcra_11 capp capn cap_cmim w=6.71u l=6.71u
xcra_12 capp capn cap_cmim w=6.71u l=6.71u
xcra_13 capp capn cap_cmim w=6.71u l=6.71u
xcra_14 capp capn cap_cmim w=6.71u l=6.71u
xcra_15 capp capn cap_cmim w=6.71u l=6.71u
xcra_16 capp capn cap_cmim w=6.71u l=6.71u
xcra_17 capp capn cap_cmim w=6.71u l=6.71u
xcra_18 capp capn cap_cmim w=6.71u l=6.71u
xcra_19 capp capn cap_cmim w=6.71u l=6.71u
xcra_20 capp capn cap_cmim w=6.71u l=6.71u
xcra_21 capp capn cap_cmim w=6.71u l=6.71u
xcra_22 capp capn cap_cmim w=6.71u l=6.71u
xcra_23 capp capn cap_cmim w=6.71u l=6.71u
xcra_24 capp capn cap_cmim w=6.71u l=6.71u
xcra_25 capp capn cap_cmim w=6.71u l=6.71u
xcra_26 capp capn cap_cmim w=6.71u l=6.71u
xcra_27 capp capn cap_cmim w=6.71u l=6.71u
xcra_28 capp capn cap_cmim w=6.71u l=6.71u
xcra_29 capp capn cap_cmim w=6.71u l=6.71u
xcra_30 capp capn cap_cmim w=6.71u l=6.71u
xcra_31 capp capn cap_cmim w=6.71u l=6.71u
xcra_32 capp capn cap_cmim w=6.71u l=6.71u
xcrb_1 capn capp cap_cmim w=6.71u l=6.71u
xcrb_2 capn capp cap_cmim w=6.71u l=6.71u
xcrb_3 capn capp cap_cmim w=6.71u l=6.71u
xcrb_4 capn capp cap_cmim w=6.71u l=6.71u
xcrb_5 capn capp cap_cmim w=6.71u l=6.71u
xcrb_6 capn capp cap_cmim w=6.71u l=6.71u
xcrb_7 capn capp cap_cmim w=6.71u l=6.71u
xcrb_8 capn capp cap_cmim w=6.71u l=6.71u
xcrb_9 capn capp cap_cmim w=6.71u l=6.71u
xcrb_10 capn capp cap_cmim w=6.71u l=6.71u
xcrb_11 capn capp cap_cmim w=6.71u l=6.71u
xcrb_12 capn capp cap_cmim w=6.71u l=6.71u
xcrb_13 capn capp cap_cmim w=6.71u l=6.71u
xcrb_14 capn capp cap_cmim w=6.71u l=6.71u
xcrb_15 capn capp cap_cmim w=6.71u l=6.71u
xcrb_16 capn capp cap_cmim w=6.71u l=6.71u
xcrb_17 capn capp cap_cmim w=6.71u l=6.71u
xcrb_18 capn capp cap_cmim w=6.71u l=6.71u
xcrb_19 capn capp cap_cmim w=6.71u l=6.71u
xcrb_20 capn capp cap_cmim w=6.71u l=6.71u
xcrb_21 capn capp cap_cmim w=6.71u l=6.71u
xcrb_22 capn capp cap_cmim w=6.71u l=6.71u
xcrb_23 capn capp cap_cmim w=6.71u l=6.71u
xcrb_24 capn capp cap_cmim w=6.71u l=6.71u
xcrb_25 capn capp cap_cmim w=6.71u l=6.71u
xcrb_26 capn capp cap_cmim w=6.71u l=6.71u
xcrb_27 capn capp cap_cmim w=6.71u l=6.71u
xcrb_28 capn capp cap_cmim w=6.71u l=6.71u
xcrb_29 capn capp cap_cmim w=6.71u l=6.71u
xcrb_30 capn capp cap_cmim w=6.71u l=6.71u
xcrb_31 capn capp cap_cmim w=6.71u l=6.71u
xcrb_32 capn capp cap_cmim w=6.71u l=6.71u

* replica grounded
xcrgp_1 capp vss cap_cmim w=6.71u l=6.71u
xcrgp_2 capp vss cap_cmim w=6.71u l=6.71u
xcrgp_3 capp vss cap_cmim w=6.71u l=6.71u
xcrgp_4 capp vss cap_cmim w=6.71u l=6.71u
xcrgp_5 capp vss cap_cmim w=6.71u l=6.71u
xcrgp_6 capp vss cap_cmim w=6.71u l=6.71u
xcrgp_7 capp vss cap_cmim w=6.71u l=6.71u
xcrgn_1 capn vss cap_cmim w=6.71u l=6.71u
xcrgn_2 capn vss cap_cmim w=6.71u l=6.71u
xcrgn_3 capn vss cap_cmim w=6.71u l=6.71u
xcrgn_4 capn vss cap_cmim w=6.71u l=6.71u
xcrgn_5 capn vss cap_cmim w=6.71u l=6.71u
xcrgn_6 capn vss cap_cmim w=6.71u l=6.71u
xcrgn_7 capn vss cap_cmim w=6.71u l=6.71u
.ends caps
