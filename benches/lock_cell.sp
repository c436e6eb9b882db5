lock_cell: sampled gain lock with a stand-in master
* ============================================================================
* lock_cell.sp         gain lock against a stand-in master (generated)
* ============================================================================
* Written by scripts/gen_lock_cell.py. The master's step over its target
* takes the errors [-0.2, -0.1, -0.05, -0.02, -0.01, -0.005, 0, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2] (large steps)
* and [-0.01, -0.005, -0.003, -0.001, 0, 0.001, 0.003, 0.005, 0.01] (small steps), one a conversion.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/residue_amp.spice

vdda VDDA 0 {vdd}

* stand-in master, its common mode falling with the step
vm   MD 0 pwl(0.000n 0.000000 127.700n 0.000000 128.700n 0.044240 129.700n 0.078694 130.700n 0.105527 131.700n 0.126424 132.700n 0.142699 133.700n 0.155374 134.700n 0.165245 135.700n 0.172933 136.700n 0.178920 137.700n 0.183583 138.700n 0.187214 139.700n 0.190043 140.700n 0.192245 141.700n 0.193961 142.700n 0.195296 143.700n 0.196337 144.700n 0.197147 145.700n 0.197778 146.700n 0.198270 147.700n 0.198652 148.700n 0.198950 149.700n 0.199183 150.700n 0.199363 157.000n 0.199889 158.000n 0.000000 177.700n 0.000000 178.700n 0.049770 179.700n 0.088531 180.700n 0.118718 181.700n 0.142227 182.700n 0.160536 183.700n 0.174796 184.700n 0.185901 185.700n 0.194550 186.700n 0.201285 187.700n 0.206531 188.700n 0.210616 189.700n 0.213798 190.700n 0.216276 191.700n 0.218206 192.700n 0.219709 193.700n 0.220879 194.700n 0.221791 195.700n 0.222500 196.700n 0.223053 197.700n 0.223484 198.700n 0.223819 199.700n 0.224080 200.700n 0.224284 207.000n 0.224876 208.000n 0.000000 227.700n 0.000000 228.700n 0.052535 229.700n 0.093449 230.700n 0.125313 231.700n 0.150129 232.700n 0.169455 233.700n 0.184507 234.700n 0.196229 235.700n 0.205358 236.700n 0.212468 237.700n 0.218005 238.700n 0.222317 239.700n 0.225676 240.700n 0.228291 241.700n 0.230328 242.700n 0.231915 243.700n 0.233150 244.700n 0.234112 245.700n 0.234862 246.700n 0.235445 247.700n 0.235900 248.700n 0.236254 249.700n 0.236529 250.700n 0.236744 257.000n 0.237369 258.000n 0.000000 277.700n 0.000000 278.700n 0.054194 279.700n 0.096400 280.700n 0.129270 281.700n 0.154870 282.700n 0.174806 283.700n 0.190333 284.700n 0.202425 285.700n 0.211843 286.700n 0.219177 287.700n 0.224889 288.700n 0.229338 289.700n 0.232802 290.700n 0.235500 291.700n 0.237602 292.700n 0.239238 293.700n 0.240513 294.700n 0.241505 295.700n 0.242278 296.700n 0.242880 297.700n 0.243349 298.700n 0.243714 299.700n 0.243999 300.700n 0.244220 307.000n 0.244864 308.000n 0.000000 327.700n 0.000000 328.700n 0.054747 329.700n 0.097384 330.700n 0.130589 331.700n 0.156450 332.700n 0.176590 333.700n 0.192275 334.700n 0.204491 335.700n 0.214005 336.700n 0.221414 337.700n 0.227184 338.700n 0.231678 339.700n 0.235178 340.700n 0.237903 341.700n 0.240026 342.700n 0.241679 343.700n 0.242967 344.700n 0.243970 345.700n 0.244751 346.700n 0.245359 347.700n 0.245832 348.700n 0.246201 349.700n 0.246489 350.700n 0.246712 357.000n 0.247363 358.000n 0.000000 377.700n 0.000000 378.700n 0.055023 379.700n 0.097875 380.700n 0.131249 381.700n 0.157240 382.700n 0.177482 383.700n 0.193246 384.700n 0.205524 385.700n 0.215085 386.700n 0.222532 387.700n 0.228331 388.700n 0.232848 389.700n 0.236365 390.700n 0.239105 391.700n 0.241238 392.700n 0.242900 393.700n 0.244194 394.700n 0.245202 395.700n 0.245987 396.700n 0.246598 397.700n 0.247074 398.700n 0.247445 399.700n 0.247733 400.700n 0.247958 407.000n 0.248612 408.000n 0.000000 427.700n 0.000000 428.700n 0.055300 429.700n 0.098367 430.700n 0.131908 431.700n 0.158030 432.700n 0.178374 433.700n 0.194217 434.700n 0.206557 435.700n 0.216166 436.700n 0.223650 437.700n 0.229479 438.700n 0.234018 439.700n 0.237553 440.700n 0.240306 441.700n 0.242451 442.700n 0.244121 443.700n 0.245421 444.700n 0.246434 445.700n 0.247223 446.700n 0.247837 447.700n 0.248316 448.700n 0.248688 449.700n 0.248978 450.700n 0.249204 457.000n 0.249862 458.000n 0.000000 477.700n 0.000000 478.700n 0.055576 479.700n 0.098859 480.700n 0.132568 481.700n 0.158820 482.700n 0.179266 483.700n 0.195189 484.700n 0.207589 485.700n 0.217247 486.700n 0.224768 487.700n 0.230626 488.700n 0.235188 489.700n 0.238741 490.700n 0.241508 491.700n 0.243663 492.700n 0.245341 493.700n 0.246648 494.700n 0.247666 495.700n 0.248459 496.700n 0.249076 497.700n 0.249557 498.700n 0.249932 499.700n 0.250223 500.700n 0.250450 507.000n 0.251111 508.000n 0.000000 527.700n 0.000000 528.700n 0.055853 529.700n 0.099351 530.700n 0.133227 531.700n 0.159610 532.700n 0.180158 533.700n 0.196160 534.700n 0.208622 535.700n 0.218328 536.700n 0.225887 537.700n 0.231774 538.700n 0.236358 539.700n 0.239929 540.700n 0.242710 541.700n 0.244875 542.700n 0.246562 543.700n 0.247875 544.700n 0.248898 545.700n 0.249695 546.700n 0.250315 547.700n 0.250799 548.700n 0.251175 549.700n 0.251468 550.700n 0.251696 557.000n 0.252360 558.000n 0.000000 577.700n 0.000000 578.700n 0.056406 579.700n 0.100335 580.700n 0.134547 581.700n 0.161191 582.700n 0.181941 583.700n 0.198102 584.700n 0.210688 585.700n 0.220490 586.700n 0.228123 587.700n 0.234068 588.700n 0.238698 589.700n 0.242304 590.700n 0.245113 591.700n 0.247300 592.700n 0.249003 593.700n 0.250330 594.700n 0.251363 595.700n 0.252167 596.700n 0.252794 597.700n 0.253282 598.700n 0.253662 599.700n 0.253958 600.700n 0.254188 607.000n 0.254859 608.000n 0.000000 627.700n 0.000000 628.700n 0.058065 629.700n 0.103286 630.700n 0.138504 631.700n 0.165932 632.700n 0.187292 633.700n 0.203928 634.700n 0.216884 635.700n 0.226974 636.700n 0.234833 637.700n 0.240953 638.700n 0.245719 639.700n 0.249431 640.700n 0.252322 641.700n 0.254573 642.700n 0.256327 643.700n 0.257692 644.700n 0.258756 645.700n 0.259584 646.700n 0.260229 647.700n 0.260731 648.700n 0.261123 649.700n 0.261427 650.700n 0.261665 657.000n 0.262355 658.000n 0.000000 677.700n 0.000000 678.700n 0.060830 679.700n 0.108204 680.700n 0.145099 681.700n 0.173833 682.700n 0.196211 683.700n 0.213639 684.700n 0.227212 685.700n 0.237783 686.700n 0.246015 687.700n 0.252427 688.700n 0.257420 689.700n 0.261309 690.700n 0.264337 691.700n 0.266696 692.700n 0.268533 693.700n 0.269963 694.700n 0.271077 695.700n 0.271945 696.700n 0.272621 697.700n 0.273147 698.700n 0.273557 699.700n 0.273876 700.700n 0.274125 707.000n 0.274848 708.000n 0.000000 727.700n 0.000000 728.700n 0.066360 729.700n 0.118041 730.700n 0.158290 731.700n 0.189636 732.700n 0.214049 733.700n 0.233061 734.700n 0.247868 735.700n 0.259399 736.700n 0.268380 737.700n 0.275375 738.700n 0.280822 739.700n 0.285064 740.700n 0.288368 741.700n 0.290941 742.700n 0.292945 743.700n 0.294505 744.700n 0.295721 745.700n 0.296667 746.700n 0.297404 747.700n 0.297979 748.700n 0.298426 749.700n 0.298774 750.700n 0.299045 757.000n 0.299834 758.000n 0.000000 777.700n 0.000000 778.700n 0.054747 779.700n 0.097384 780.700n 0.130589 781.700n 0.156450 782.700n 0.176590 783.700n 0.192275 784.700n 0.204491 785.700n 0.214005 786.700n 0.221414 787.700n 0.227184 788.700n 0.231678 789.700n 0.235178 790.700n 0.237903 791.700n 0.240026 792.700n 0.241679 793.700n 0.242967 794.700n 0.243970 795.700n 0.244751 796.700n 0.245359 797.700n 0.245832 798.700n 0.246201 799.700n 0.246489 800.700n 0.246712 807.000n 0.247363 808.000n 0.000000 827.700n 0.000000 828.700n 0.055023 829.700n 0.097875 830.700n 0.131249 831.700n 0.157240 832.700n 0.177482 833.700n 0.193246 834.700n 0.205524 835.700n 0.215085 836.700n 0.222532 837.700n 0.228331 838.700n 0.232848 839.700n 0.236365 840.700n 0.239105 841.700n 0.241238 842.700n 0.242900 843.700n 0.244194 844.700n 0.245202 845.700n 0.245987 846.700n 0.246598 847.700n 0.247074 848.700n 0.247445 849.700n 0.247733 850.700n 0.247958 857.000n 0.248612 858.000n 0.000000 877.700n 0.000000 878.700n 0.055134 879.700n 0.098072 880.700n 0.131513 881.700n 0.157556 882.700n 0.177839 883.700n 0.193635 884.700n 0.205937 885.700n 0.215518 886.700n 0.222979 887.700n 0.228790 888.700n 0.233316 889.700n 0.236841 890.700n 0.239586 891.700n 0.241723 892.700n 0.243388 893.700n 0.244685 894.700n 0.245695 895.700n 0.246481 896.700n 0.247094 897.700n 0.247571 898.700n 0.247942 899.700n 0.248231 900.700n 0.248457 907.000n 0.249112 908.000n 0.000000 927.700n 0.000000 928.700n 0.055245 929.700n 0.098269 930.700n 0.131776 931.700n 0.157872 932.700n 0.178195 933.700n 0.194023 934.700n 0.206350 935.700n 0.215950 936.700n 0.223427 937.700n 0.229249 938.700n 0.233784 939.700n 0.237316 940.700n 0.240066 941.700n 0.242208 942.700n 0.243876 943.700n 0.245176 944.700n 0.246188 945.700n 0.246976 946.700n 0.247589 947.700n 0.248067 948.700n 0.248439 949.700n 0.248729 950.700n 0.248955 957.000n 0.249612 958.000n 0.000000 977.700n 0.000000 978.700n 0.055300 979.700n 0.098367 980.700n 0.131908 981.700n 0.158030 982.700n 0.178374 983.700n 0.194217 984.700n 0.206557 985.700n 0.216166 986.700n 0.223650 987.700n 0.229479 988.700n 0.234018 989.700n 0.237553 990.700n 0.240306 991.700n 0.242451 992.700n 0.244121 993.700n 0.245421 994.700n 0.246434 995.700n 0.247223 996.700n 0.247837 997.700n 0.248316 998.700n 0.248688 999.700n 0.248978 1000.700n 0.249204 1007.000n 0.249862 1008.000n 0.000000 1027.700n 0.000000 1028.700n 0.055355 1029.700n 0.098466 1030.700n 0.132040 1031.700n 0.158188 1032.700n 0.178552 1033.700n 0.194412 1034.700n 0.206763 1035.700n 0.216382 1036.700n 0.223874 1037.700n 0.229708 1038.700n 0.234252 1039.700n 0.237791 1040.700n 0.240547 1041.700n 0.242693 1042.700n 0.244365 1043.700n 0.245667 1044.700n 0.246680 1045.700n 0.247470 1046.700n 0.248085 1047.700n 0.248564 1048.700n 0.248937 1049.700n 0.249227 1050.700n 0.249454 1057.000n 0.250112 1058.000n 0.000000 1077.700n 0.000000 1078.700n 0.055466 1079.700n 0.098662 1080.700n 0.132304 1081.700n 0.158504 1082.700n 0.178909 1083.700n 0.194800 1084.700n 0.207176 1085.700n 0.216815 1086.700n 0.224321 1087.700n 0.230167 1088.700n 0.234720 1089.700n 0.238266 1090.700n 0.241027 1091.700n 0.243178 1092.700n 0.244853 1093.700n 0.246157 1094.700n 0.247173 1095.700n 0.247964 1096.700n 0.248581 1097.700n 0.249060 1098.700n 0.249434 1099.700n 0.249725 1100.700n 0.249952 1107.000n 0.250611 1108.000n 0.000000 1127.700n 0.000000 1128.700n 0.055576 1129.700n 0.098859 1130.700n 0.132568 1131.700n 0.158820 1132.700n 0.179266 1133.700n 0.195189 1134.700n 0.207589 1135.700n 0.217247 1136.700n 0.224768 1137.700n 0.230626 1138.700n 0.235188 1139.700n 0.238741 1140.700n 0.241508 1141.700n 0.243663 1142.700n 0.245341 1143.700n 0.246648 1144.700n 0.247666 1145.700n 0.248459 1146.700n 0.249076 1147.700n 0.249557 1148.700n 0.249932 1149.700n 0.250223 1150.700n 0.250450 1157.000n 0.251111 1158.000n 0.000000 1177.700n 0.000000 1178.700n 0.055853 1179.700n 0.099351 1180.700n 0.133227 1181.700n 0.159610 1182.700n 0.180158 1183.700n 0.196160 1184.700n 0.208622 1185.700n 0.218328 1186.700n 0.225887 1187.700n 0.231774 1188.700n 0.236358 1189.700n 0.239929 1190.700n 0.242710 1191.700n 0.244875 1192.700n 0.246562 1193.700n 0.247875 1194.700n 0.248898 1195.700n 0.249695 1196.700n 0.250315 1197.700n 0.250799 1198.700n 0.251175 1199.700n 0.251468 1200.700n 0.251696 1207.000n 0.252360 1208.000n 0.000000)
emp  MOP 0 vol='0.6 - 0.36*v(md) + v(md)/2'
emn  MON 0 vol='0.6 - 0.36*v(md) - v(md)/2'

* taps with 500 Ohm of ladder
vcm  VCMS 0 0.6
rcm  VCMS VCM 500
vtp  LTPS 0 0.725
rtp  LTPS LTP 500
vtn  LTNS 0 0.475
rtn  LTNS LTN 500

* phases as phase_gen gives them at tt_1v20_27
vclk CLKF 0 pulse({vdd} 0 125.0n 100p 100p 24.9n 50n)
vph1 PH1 0 pulse({vdd} 0 126.4n 100p 100p 25.3n 50n)
vph2 PH2 0 pulse(0 {vdd} 127.5n 100p 100p 23.9n 50n)
vrun RUN 0 pwl(0 0 95.0n 0 95.1n {vdd})
vfin FINE 0 pwl(0 0 776.9999999999999n 0 777.0999999999999n {vdd})
ibn  VDDA VBN 8.5u
xbn  VBN VBN 0 0 sg13_lv_nmos w=2u l=1u

xlock MOP MON VCM LTP LTN CLKF PH1 PH2 RUN FINE VBN VLK SHORT SHORTB VDDA 0 residue_amp_lock
.ic v(vlk)=0.55

.control
set wr_singlescale
set wr_vecnames
tran 100p 1250n uic
wrdata lock_cell.dat v(vlk) v(md) v(xlock.xp) v(xlock.xn) v(xlock.y1p) v(xlock.y1n) v(xlock.y2p) v(xlock.y2n) v(xlock.zp) v(xlock.zn) v(xlock.up) v(xlock.hold) v(clkf)
.endc
.end
