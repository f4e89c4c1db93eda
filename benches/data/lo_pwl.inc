* Generated file, do not edit. Made by: python3 scripts/lo_table.py
* LO code bits as PWL sources, code k launched at 5 ns + k 10 ns + 0.2 ns with 80 ps edges, 400 cycles
Vlo3_a lo3_a 0 pwl(
+ 0 0 3.520000e-08 0 3.528000e-08 {vdd} 8.520000e-08 {vdd} 8.528000e-08 0 1.452000e-07 0
+ 1.452800e-07 {vdd} 1.952000e-07 {vdd} 1.952800e-07 0 2.452000e-07 0 2.452800e-07 {vdd} 2.952000e-07 {vdd}
+ 2.952800e-07 0 3.552000e-07 0 3.552800e-07 {vdd} 4.052000e-07 {vdd} 4.052800e-07 0 4.552000e-07 0
+ 4.552800e-07 {vdd} 5.052000e-07 {vdd} 5.052800e-07 0 5.652000e-07 0 5.652800e-07 {vdd} 6.152000e-07 {vdd}
+ 6.152800e-07 0 6.652000e-07 0 6.652800e-07 {vdd} 7.252000e-07 {vdd} 7.252800e-07 0 7.752000e-07 0
+ 7.752800e-07 {vdd} 8.252000e-07 {vdd} 8.252800e-07 0 8.752000e-07 0 8.752800e-07 {vdd} 9.352000e-07 {vdd}
+ 9.352800e-07 0 9.852000e-07 0 9.852800e-07 {vdd} 1.035200e-06 {vdd} 1.035280e-06 0 1.085200e-06 0
+ 1.085280e-06 {vdd} 1.145200e-06 {vdd} 1.145280e-06 0 1.195200e-06 0 1.195280e-06 {vdd} 1.245200e-06 {vdd}
+ 1.245280e-06 0 1.295200e-06 0 1.295280e-06 {vdd} 1.355200e-06 {vdd} 1.355280e-06 0 1.405200e-06 0
+ 1.405280e-06 {vdd} 1.455200e-06 {vdd} 1.455280e-06 0 1.505200e-06 0 1.505280e-06 {vdd} 1.565200e-06 {vdd}
+ 1.565280e-06 0 1.615200e-06 0 1.615280e-06 {vdd} 1.665200e-06 {vdd} 1.665280e-06 0 1.725200e-06 0
+ 1.725280e-06 {vdd} 1.775200e-06 {vdd} 1.775280e-06 0 1.825200e-06 0 1.825280e-06 {vdd} 1.875200e-06 {vdd}
+ 1.875280e-06 0 1.935200e-06 0 1.935280e-06 {vdd} 1.985200e-06 {vdd} 1.985280e-06 0 2.035200e-06 0
+ 2.035280e-06 {vdd} 2.085200e-06 {vdd} 2.085280e-06 0 2.145200e-06 0 2.145280e-06 {vdd} 2.195200e-06 {vdd}
+ 2.195280e-06 0 2.245200e-06 0 2.245280e-06 {vdd} 2.295200e-06 {vdd} 2.295280e-06 0 2.355200e-06 0
+ 2.355280e-06 {vdd} 2.405200e-06 {vdd} 2.405280e-06 0 2.455200e-06 0 2.455280e-06 {vdd} 2.505200e-06 {vdd}
+ 2.505280e-06 0 2.565200e-06 0 2.565280e-06 {vdd} 2.615200e-06 {vdd} 2.615280e-06 0 2.665200e-06 0
+ 2.665280e-06 {vdd} 2.725200e-06 {vdd} 2.725280e-06 0 2.775200e-06 0 2.775280e-06 {vdd} 2.825200e-06 {vdd}
+ 2.825280e-06 0 2.875200e-06 0 2.875280e-06 {vdd} 2.935200e-06 {vdd} 2.935280e-06 0 2.985200e-06 0
+ 2.985280e-06 {vdd} 3.035200e-06 {vdd} 3.035280e-06 0 3.085200e-06 0 3.085280e-06 {vdd} 3.145200e-06 {vdd}
+ 3.145280e-06 0 3.195200e-06 0 3.195280e-06 {vdd} 3.245200e-06 {vdd} 3.245280e-06 0 3.295200e-06 0
+ 3.295280e-06 {vdd} 3.355200e-06 {vdd} 3.355280e-06 0 3.405200e-06 0 3.405280e-06 {vdd} 3.455200e-06 {vdd}
+ 3.455280e-06 0 3.505200e-06 0 3.505280e-06 {vdd} 3.565200e-06 {vdd} 3.565280e-06 0 3.615200e-06 0
+ 3.615280e-06 {vdd} 3.665200e-06 {vdd} 3.665280e-06 0 3.725200e-06 0 3.725280e-06 {vdd} 3.775200e-06 {vdd}
+ 3.775280e-06 0 3.825200e-06 0 3.825280e-06 {vdd} 3.875200e-06 {vdd} 3.875280e-06 0 3.935200e-06 0
+ 3.935280e-06 {vdd} 3.985200e-06 {vdd} 3.985280e-06 0
+ )
Vlo2_a lo2_a 0 pwl(
+ 0 0 2.520000e-08 0 2.528000e-08 {vdd} 3.520000e-08 {vdd} 3.528000e-08 0 4.520000e-08 0
+ 4.528000e-08 {vdd} 9.520000e-08 {vdd} 9.528000e-08 0 1.352000e-07 0 1.352800e-07 {vdd} 1.452000e-07 {vdd}
+ 1.452800e-07 0 1.552000e-07 0 1.552800e-07 {vdd} 1.852000e-07 {vdd} 1.852800e-07 0 1.952000e-07 0
+ 1.952800e-07 {vdd} 2.052000e-07 {vdd} 2.052800e-07 0 2.352000e-07 0 2.352800e-07 {vdd} 2.452000e-07 {vdd}
+ 2.452800e-07 0 2.552000e-07 0 2.552800e-07 {vdd} 3.052000e-07 {vdd} 3.052800e-07 0 3.452000e-07 0
+ 3.452800e-07 {vdd} 3.552000e-07 {vdd} 3.552800e-07 0 3.652000e-07 0 3.652800e-07 {vdd} 3.952000e-07 {vdd}
+ 3.952800e-07 0 4.052000e-07 0 4.052800e-07 {vdd} 4.152000e-07 {vdd} 4.152800e-07 0 4.452000e-07 0
+ 4.452800e-07 {vdd} 4.552000e-07 {vdd} 4.552800e-07 0 4.652000e-07 0 4.652800e-07 {vdd} 5.152000e-07 {vdd}
+ 5.152800e-07 0 5.552000e-07 0 5.552800e-07 {vdd} 5.652000e-07 {vdd} 5.652800e-07 0 5.752000e-07 0
+ 5.752800e-07 {vdd} 6.052000e-07 {vdd} 6.052800e-07 0 6.152000e-07 0 6.152800e-07 {vdd} 6.252000e-07 {vdd}
+ 6.252800e-07 0 6.552000e-07 0 6.552800e-07 {vdd} 6.652000e-07 {vdd} 6.652800e-07 0 6.752000e-07 0
+ 6.752800e-07 {vdd} 7.152000e-07 {vdd} 7.152800e-07 0 7.652000e-07 0 7.652800e-07 {vdd} 7.752000e-07 {vdd}
+ 7.752800e-07 0 7.852000e-07 0 7.852800e-07 {vdd} 8.152000e-07 {vdd} 8.152800e-07 0 8.252000e-07 0
+ 8.252800e-07 {vdd} 8.352000e-07 {vdd} 8.352800e-07 0 8.652000e-07 0 8.652800e-07 {vdd} 8.752000e-07 {vdd}
+ 8.752800e-07 0 8.852000e-07 0 8.852800e-07 {vdd} 9.252000e-07 {vdd} 9.252800e-07 0 9.752000e-07 0
+ 9.752800e-07 {vdd} 9.852000e-07 {vdd} 9.852800e-07 0 9.952000e-07 0 9.952800e-07 {vdd} 1.025200e-06 {vdd}
+ 1.025280e-06 0 1.035200e-06 0 1.035280e-06 {vdd} 1.045200e-06 {vdd} 1.045280e-06 0 1.095200e-06 0
+ 1.095280e-06 {vdd} 1.135200e-06 {vdd} 1.135280e-06 0 1.145200e-06 0 1.145280e-06 {vdd} 1.155200e-06 {vdd}
+ 1.155280e-06 0 1.185200e-06 0 1.185280e-06 {vdd} 1.195200e-06 {vdd} 1.195280e-06 0 1.205200e-06 0
+ 1.205280e-06 {vdd} 1.235200e-06 {vdd} 1.235280e-06 0 1.245200e-06 0 1.245280e-06 {vdd} 1.255200e-06 {vdd}
+ 1.255280e-06 0 1.305200e-06 0 1.305280e-06 {vdd} 1.345200e-06 {vdd} 1.345280e-06 0 1.355200e-06 0
+ 1.355280e-06 {vdd} 1.365200e-06 {vdd} 1.365280e-06 0 1.395200e-06 0 1.395280e-06 {vdd} 1.405200e-06 {vdd}
+ 1.405280e-06 0 1.415200e-06 0 1.415280e-06 {vdd} 1.445200e-06 {vdd} 1.445280e-06 0 1.455200e-06 0
+ 1.455280e-06 {vdd} 1.465200e-06 {vdd} 1.465280e-06 0 1.515200e-06 0 1.515280e-06 {vdd} 1.555200e-06 {vdd}
+ 1.555280e-06 0 1.565200e-06 0 1.565280e-06 {vdd} 1.575200e-06 {vdd} 1.575280e-06 0 1.605200e-06 0
+ 1.605280e-06 {vdd} 1.615200e-06 {vdd} 1.615280e-06 0 1.625200e-06 0 1.625280e-06 {vdd} 1.655200e-06 {vdd}
+ 1.655280e-06 0 1.665200e-06 0 1.665280e-06 {vdd} 1.675200e-06 {vdd} 1.675280e-06 0 1.715200e-06 0
+ 1.715280e-06 {vdd} 1.765200e-06 {vdd} 1.765280e-06 0 1.775200e-06 0 1.775280e-06 {vdd} 1.785200e-06 {vdd}
+ 1.785280e-06 0 1.815200e-06 0 1.815280e-06 {vdd} 1.825200e-06 {vdd} 1.825280e-06 0 1.835200e-06 0
+ 1.835280e-06 {vdd} 1.865200e-06 {vdd} 1.865280e-06 0 1.875200e-06 0 1.875280e-06 {vdd} 1.885200e-06 {vdd}
+ 1.885280e-06 0 1.925200e-06 0 1.925280e-06 {vdd} 1.975200e-06 {vdd} 1.975280e-06 0 1.985200e-06 0
+ 1.985280e-06 {vdd} 1.995200e-06 {vdd} 1.995280e-06 0 2.025200e-06 0 2.025280e-06 {vdd} 2.035200e-06 {vdd}
+ 2.035280e-06 0 2.045200e-06 0 2.045280e-06 {vdd} 2.095200e-06 {vdd} 2.095280e-06 0 2.135200e-06 0
+ 2.135280e-06 {vdd} 2.145200e-06 {vdd} 2.145280e-06 0 2.155200e-06 0 2.155280e-06 {vdd} 2.185200e-06 {vdd}
+ 2.185280e-06 0 2.195200e-06 0 2.195280e-06 {vdd} 2.205200e-06 {vdd} 2.205280e-06 0 2.235200e-06 0
+ 2.235280e-06 {vdd} 2.245200e-06 {vdd} 2.245280e-06 0 2.255200e-06 0 2.255280e-06 {vdd} 2.305200e-06 {vdd}
+ 2.305280e-06 0 2.345200e-06 0 2.345280e-06 {vdd} 2.355200e-06 {vdd} 2.355280e-06 0 2.365200e-06 0
+ 2.365280e-06 {vdd} 2.395200e-06 {vdd} 2.395280e-06 0 2.405200e-06 0 2.405280e-06 {vdd} 2.415200e-06 {vdd}
+ 2.415280e-06 0 2.445200e-06 0 2.445280e-06 {vdd} 2.455200e-06 {vdd} 2.455280e-06 0 2.465200e-06 0
+ 2.465280e-06 {vdd} 2.515200e-06 {vdd} 2.515280e-06 0 2.555200e-06 0 2.555280e-06 {vdd} 2.565200e-06 {vdd}
+ 2.565280e-06 0 2.575200e-06 0 2.575280e-06 {vdd} 2.605200e-06 {vdd} 2.605280e-06 0 2.615200e-06 0
+ 2.615280e-06 {vdd} 2.625200e-06 {vdd} 2.625280e-06 0 2.655200e-06 0 2.655280e-06 {vdd} 2.665200e-06 {vdd}
+ 2.665280e-06 0 2.675200e-06 0 2.675280e-06 {vdd} 2.715200e-06 {vdd} 2.715280e-06 0 2.765200e-06 0
+ 2.765280e-06 {vdd} 2.775200e-06 {vdd} 2.775280e-06 0 2.785200e-06 0 2.785280e-06 {vdd} 2.815200e-06 {vdd}
+ 2.815280e-06 0 2.825200e-06 0 2.825280e-06 {vdd} 2.835200e-06 {vdd} 2.835280e-06 0 2.865200e-06 0
+ 2.865280e-06 {vdd} 2.875200e-06 {vdd} 2.875280e-06 0 2.885200e-06 0 2.885280e-06 {vdd} 2.925200e-06 {vdd}
+ 2.925280e-06 0 2.975200e-06 0 2.975280e-06 {vdd} 2.985200e-06 {vdd} 2.985280e-06 0 2.995200e-06 0
+ 2.995280e-06 {vdd} 3.025200e-06 {vdd} 3.025280e-06 0 3.035200e-06 0 3.035280e-06 {vdd} 3.045200e-06 {vdd}
+ 3.045280e-06 0 3.095200e-06 0 3.095280e-06 {vdd} 3.135200e-06 {vdd} 3.135280e-06 0 3.145200e-06 0
+ 3.145280e-06 {vdd} 3.155200e-06 {vdd} 3.155280e-06 0 3.185200e-06 0 3.185280e-06 {vdd} 3.195200e-06 {vdd}
+ 3.195280e-06 0 3.205200e-06 0 3.205280e-06 {vdd} 3.235200e-06 {vdd} 3.235280e-06 0 3.245200e-06 0
+ 3.245280e-06 {vdd} 3.255200e-06 {vdd} 3.255280e-06 0 3.305200e-06 0 3.305280e-06 {vdd} 3.345200e-06 {vdd}
+ 3.345280e-06 0 3.355200e-06 0 3.355280e-06 {vdd} 3.365200e-06 {vdd} 3.365280e-06 0 3.395200e-06 0
+ 3.395280e-06 {vdd} 3.405200e-06 {vdd} 3.405280e-06 0 3.415200e-06 0 3.415280e-06 {vdd} 3.445200e-06 {vdd}
+ 3.445280e-06 0 3.455200e-06 0 3.455280e-06 {vdd} 3.465200e-06 {vdd} 3.465280e-06 0 3.515200e-06 0
+ 3.515280e-06 {vdd} 3.555200e-06 {vdd} 3.555280e-06 0 3.565200e-06 0 3.565280e-06 {vdd} 3.575200e-06 {vdd}
+ 3.575280e-06 0 3.605200e-06 0 3.605280e-06 {vdd} 3.615200e-06 {vdd} 3.615280e-06 0 3.625200e-06 0
+ 3.625280e-06 {vdd} 3.655200e-06 {vdd} 3.655280e-06 0 3.665200e-06 0 3.665280e-06 {vdd} 3.675200e-06 {vdd}
+ 3.675280e-06 0 3.715200e-06 0 3.715280e-06 {vdd} 3.765200e-06 {vdd} 3.765280e-06 0 3.775200e-06 0
+ 3.775280e-06 {vdd} 3.785200e-06 {vdd} 3.785280e-06 0 3.815200e-06 0 3.815280e-06 {vdd} 3.825200e-06 {vdd}
+ 3.825280e-06 0 3.835200e-06 0 3.835280e-06 {vdd} 3.865200e-06 {vdd} 3.865280e-06 0 3.875200e-06 0
+ 3.875280e-06 {vdd} 3.885200e-06 {vdd} 3.885280e-06 0 3.925200e-06 0 3.925280e-06 {vdd} 3.975200e-06 {vdd}
+ 3.975280e-06 0 3.985200e-06 0 3.985280e-06 {vdd} 3.995200e-06 {vdd} 3.995280e-06 0
+ )
Vlo1_a lo1_a 0 pwl(
+ 0 0 5.520000e-08 0 5.528000e-08 {vdd} 7.520000e-08 {vdd} 7.528000e-08 0 8.520000e-08 0
+ 8.528000e-08 {vdd} 1.052000e-07 {vdd} 1.052800e-07 0 1.252000e-07 0 1.252800e-07 {vdd} 1.752000e-07 {vdd}
+ 1.752800e-07 0 2.652000e-07 0 2.652800e-07 {vdd} 2.852000e-07 {vdd} 2.852800e-07 0 2.952000e-07 0
+ 2.952800e-07 {vdd} 3.152000e-07 {vdd} 3.152800e-07 0 3.352000e-07 0 3.352800e-07 {vdd} 4.052000e-07 {vdd}
+ 4.052800e-07 0 4.752000e-07 0 4.752800e-07 {vdd} 4.952000e-07 {vdd} 4.952800e-07 0 5.052000e-07 0
+ 5.052800e-07 {vdd} 5.252000e-07 {vdd} 5.252800e-07 0 5.452000e-07 0 5.452800e-07 {vdd} 6.152000e-07 {vdd}
+ 6.152800e-07 0 6.852000e-07 0 6.852800e-07 {vdd} 7.052000e-07 {vdd} 7.052800e-07 0 7.252000e-07 0
+ 7.252800e-07 {vdd} 7.352000e-07 {vdd} 7.352800e-07 0 7.552000e-07 0 7.552800e-07 {vdd} 8.352000e-07 {vdd}
+ 8.352800e-07 0 8.952000e-07 0 8.952800e-07 {vdd} 9.152000e-07 {vdd} 9.152800e-07 0 9.352000e-07 0
+ 9.352800e-07 {vdd} 9.452000e-07 {vdd} 9.452800e-07 0 9.652000e-07 0 9.652800e-07 {vdd} 1.055200e-06 {vdd}
+ 1.055280e-06 0 1.075200e-06 0 1.075280e-06 {vdd} 1.085200e-06 {vdd} 1.085280e-06 0 1.105200e-06 0
+ 1.105280e-06 {vdd} 1.125200e-06 {vdd} 1.125280e-06 0 1.175200e-06 0 1.175280e-06 {vdd} 1.265200e-06 {vdd}
+ 1.265280e-06 0 1.285200e-06 0 1.285280e-06 {vdd} 1.295200e-06 {vdd} 1.295280e-06 0 1.315200e-06 0
+ 1.315280e-06 {vdd} 1.335200e-06 {vdd} 1.335280e-06 0 1.405200e-06 0 1.405280e-06 {vdd} 1.475200e-06 {vdd}
+ 1.475280e-06 0 1.495200e-06 0 1.495280e-06 {vdd} 1.505200e-06 {vdd} 1.505280e-06 0 1.525200e-06 0
+ 1.525280e-06 {vdd} 1.545200e-06 {vdd} 1.545280e-06 0 1.615200e-06 0 1.615280e-06 {vdd} 1.685200e-06 {vdd}
+ 1.685280e-06 0 1.705200e-06 0 1.705280e-06 {vdd} 1.725200e-06 {vdd} 1.725280e-06 0 1.735200e-06 0
+ 1.735280e-06 {vdd} 1.755200e-06 {vdd} 1.755280e-06 0 1.835200e-06 0 1.835280e-06 {vdd} 1.895200e-06 {vdd}
+ 1.895280e-06 0 1.915200e-06 0 1.915280e-06 {vdd} 1.935200e-06 {vdd} 1.935280e-06 0 1.945200e-06 0
+ 1.945280e-06 {vdd} 1.965200e-06 {vdd} 1.965280e-06 0 2.055200e-06 0 2.055280e-06 {vdd} 2.075200e-06 {vdd}
+ 2.075280e-06 0 2.085200e-06 0 2.085280e-06 {vdd} 2.105200e-06 {vdd} 2.105280e-06 0 2.125200e-06 0
+ 2.125280e-06 {vdd} 2.175200e-06 {vdd} 2.175280e-06 0 2.265200e-06 0 2.265280e-06 {vdd} 2.285200e-06 {vdd}
+ 2.285280e-06 0 2.295200e-06 0 2.295280e-06 {vdd} 2.315200e-06 {vdd} 2.315280e-06 0 2.335200e-06 0
+ 2.335280e-06 {vdd} 2.405200e-06 {vdd} 2.405280e-06 0 2.475200e-06 0 2.475280e-06 {vdd} 2.495200e-06 {vdd}
+ 2.495280e-06 0 2.505200e-06 0 2.505280e-06 {vdd} 2.525200e-06 {vdd} 2.525280e-06 0 2.545200e-06 0
+ 2.545280e-06 {vdd} 2.615200e-06 {vdd} 2.615280e-06 0 2.685200e-06 0 2.685280e-06 {vdd} 2.705200e-06 {vdd}
+ 2.705280e-06 0 2.725200e-06 0 2.725280e-06 {vdd} 2.735200e-06 {vdd} 2.735280e-06 0 2.755200e-06 0
+ 2.755280e-06 {vdd} 2.835200e-06 {vdd} 2.835280e-06 0 2.895200e-06 0 2.895280e-06 {vdd} 2.915200e-06 {vdd}
+ 2.915280e-06 0 2.935200e-06 0 2.935280e-06 {vdd} 2.945200e-06 {vdd} 2.945280e-06 0 2.965200e-06 0
+ 2.965280e-06 {vdd} 3.055200e-06 {vdd} 3.055280e-06 0 3.075200e-06 0 3.075280e-06 {vdd} 3.085200e-06 {vdd}
+ 3.085280e-06 0 3.105200e-06 0 3.105280e-06 {vdd} 3.125200e-06 {vdd} 3.125280e-06 0 3.175200e-06 0
+ 3.175280e-06 {vdd} 3.265200e-06 {vdd} 3.265280e-06 0 3.285200e-06 0 3.285280e-06 {vdd} 3.295200e-06 {vdd}
+ 3.295280e-06 0 3.315200e-06 0 3.315280e-06 {vdd} 3.335200e-06 {vdd} 3.335280e-06 0 3.405200e-06 0
+ 3.405280e-06 {vdd} 3.475200e-06 {vdd} 3.475280e-06 0 3.495200e-06 0 3.495280e-06 {vdd} 3.505200e-06 {vdd}
+ 3.505280e-06 0 3.525200e-06 0 3.525280e-06 {vdd} 3.545200e-06 {vdd} 3.545280e-06 0 3.615200e-06 0
+ 3.615280e-06 {vdd} 3.685200e-06 {vdd} 3.685280e-06 0 3.705200e-06 0 3.705280e-06 {vdd} 3.725200e-06 {vdd}
+ 3.725280e-06 0 3.735200e-06 0 3.735280e-06 {vdd} 3.755200e-06 {vdd} 3.755280e-06 0 3.835200e-06 0
+ 3.835280e-06 {vdd} 3.895200e-06 {vdd} 3.895280e-06 0 3.915200e-06 0 3.915280e-06 {vdd} 3.935200e-06 {vdd}
+ 3.935280e-06 0 3.945200e-06 0 3.945280e-06 {vdd} 3.965200e-06 {vdd} 3.965280e-06 0
+ )
Vlo0_a lo0_a 0 pwl(
+ 0 0 1.520000e-08 0 1.528000e-08 {vdd} 7.520000e-08 {vdd} 7.528000e-08 0 8.520000e-08 0
+ 8.528000e-08 {vdd} 1.052000e-07 {vdd} 1.052800e-07 0 1.352000e-07 0 1.352800e-07 {vdd} 2.152000e-07 {vdd}
+ 2.152800e-07 0 2.252000e-07 0 2.252800e-07 {vdd} 2.352000e-07 {vdd} 2.352800e-07 0 2.452000e-07 0
+ 2.452800e-07 {vdd} 2.852000e-07 {vdd} 2.852800e-07 0 2.952000e-07 0 2.952800e-07 {vdd} 3.152000e-07 {vdd}
+ 3.152800e-07 0 3.552000e-07 0 3.552800e-07 {vdd} 3.852000e-07 {vdd} 3.852800e-07 0 4.052000e-07 0
+ 4.052800e-07 {vdd} 4.252000e-07 {vdd} 4.252800e-07 0 4.352000e-07 0 4.352800e-07 {vdd} 4.452000e-07 {vdd}
+ 4.452800e-07 0 4.552000e-07 0 4.552800e-07 {vdd} 4.952000e-07 {vdd} 4.952800e-07 0 5.052000e-07 0
+ 5.052800e-07 {vdd} 5.252000e-07 {vdd} 5.252800e-07 0 5.652000e-07 0 5.652800e-07 {vdd} 5.752000e-07 {vdd}
+ 5.752800e-07 0 5.852000e-07 0 5.852800e-07 {vdd} 5.952000e-07 {vdd} 5.952800e-07 0 6.152000e-07 0
+ 6.152800e-07 {vdd} 6.352000e-07 {vdd} 6.352800e-07 0 6.652000e-07 0 6.652800e-07 {vdd} 7.052000e-07 {vdd}
+ 7.052800e-07 0 7.252000e-07 0 7.252800e-07 {vdd} 7.352000e-07 {vdd} 7.352800e-07 0 7.752000e-07 0
+ 7.752800e-07 {vdd} 7.852000e-07 {vdd} 7.852800e-07 0 7.952000e-07 0 7.952800e-07 {vdd} 8.052000e-07 {vdd}
+ 8.052800e-07 0 8.352000e-07 0 8.352800e-07 {vdd} 8.452000e-07 {vdd} 8.452800e-07 0 8.852000e-07 0
+ 8.852800e-07 {vdd} 9.152000e-07 {vdd} 9.152800e-07 0 9.352000e-07 0 9.352800e-07 {vdd} 9.452000e-07 {vdd}
+ 9.452800e-07 0 1.005200e-06 0 1.005280e-06 {vdd} 1.015200e-06 {vdd} 1.015280e-06 0 1.075200e-06 0
+ 1.075280e-06 {vdd} 1.085200e-06 {vdd} 1.085280e-06 0 1.105200e-06 0 1.105280e-06 {vdd} 1.135200e-06 {vdd}
+ 1.135280e-06 0 1.215200e-06 0 1.215280e-06 {vdd} 1.225200e-06 {vdd} 1.225280e-06 0 1.235200e-06 0
+ 1.235280e-06 {vdd} 1.245200e-06 {vdd} 1.245280e-06 0 1.285200e-06 0 1.285280e-06 {vdd} 1.295200e-06 {vdd}
+ 1.295280e-06 0 1.315200e-06 0 1.315280e-06 {vdd} 1.355200e-06 {vdd} 1.355280e-06 0 1.385200e-06 0
+ 1.385280e-06 {vdd} 1.405200e-06 {vdd} 1.405280e-06 0 1.425200e-06 0 1.425280e-06 {vdd} 1.435200e-06 {vdd}
+ 1.435280e-06 0 1.445200e-06 0 1.445280e-06 {vdd} 1.455200e-06 {vdd} 1.455280e-06 0 1.495200e-06 0
+ 1.495280e-06 {vdd} 1.505200e-06 {vdd} 1.505280e-06 0 1.525200e-06 0 1.525280e-06 {vdd} 1.565200e-06 {vdd}
+ 1.565280e-06 0 1.575200e-06 0 1.575280e-06 {vdd} 1.585200e-06 {vdd} 1.585280e-06 0 1.595200e-06 0
+ 1.595280e-06 {vdd} 1.615200e-06 {vdd} 1.615280e-06 0 1.635200e-06 0 1.635280e-06 {vdd} 1.665200e-06 {vdd}
+ 1.665280e-06 0 1.705200e-06 0 1.705280e-06 {vdd} 1.725200e-06 {vdd} 1.725280e-06 0 1.735200e-06 0
+ 1.735280e-06 {vdd} 1.775200e-06 {vdd} 1.775280e-06 0 1.785200e-06 0 1.785280e-06 {vdd} 1.795200e-06 {vdd}
+ 1.795280e-06 0 1.805200e-06 0 1.805280e-06 {vdd} 1.835200e-06 {vdd} 1.835280e-06 0 1.845200e-06 0
+ 1.845280e-06 {vdd} 1.885200e-06 {vdd} 1.885280e-06 0 1.915200e-06 0 1.915280e-06 {vdd} 1.935200e-06 {vdd}
+ 1.935280e-06 0 1.945200e-06 0 1.945280e-06 {vdd} 2.005200e-06 {vdd} 2.005280e-06 0 2.015200e-06 0
+ 2.015280e-06 {vdd} 2.075200e-06 {vdd} 2.075280e-06 0 2.085200e-06 0 2.085280e-06 {vdd} 2.105200e-06 {vdd}
+ 2.105280e-06 0 2.135200e-06 0 2.135280e-06 {vdd} 2.215200e-06 {vdd} 2.215280e-06 0 2.225200e-06 0
+ 2.225280e-06 {vdd} 2.235200e-06 {vdd} 2.235280e-06 0 2.245200e-06 0 2.245280e-06 {vdd} 2.285200e-06 {vdd}
+ 2.285280e-06 0 2.295200e-06 0 2.295280e-06 {vdd} 2.315200e-06 {vdd} 2.315280e-06 0 2.355200e-06 0
+ 2.355280e-06 {vdd} 2.385200e-06 {vdd} 2.385280e-06 0 2.405200e-06 0 2.405280e-06 {vdd} 2.425200e-06 {vdd}
+ 2.425280e-06 0 2.435200e-06 0 2.435280e-06 {vdd} 2.445200e-06 {vdd} 2.445280e-06 0 2.455200e-06 0
+ 2.455280e-06 {vdd} 2.495200e-06 {vdd} 2.495280e-06 0 2.505200e-06 0 2.505280e-06 {vdd} 2.525200e-06 {vdd}
+ 2.525280e-06 0 2.565200e-06 0 2.565280e-06 {vdd} 2.575200e-06 {vdd} 2.575280e-06 0 2.585200e-06 0
+ 2.585280e-06 {vdd} 2.595200e-06 {vdd} 2.595280e-06 0 2.615200e-06 0 2.615280e-06 {vdd} 2.635200e-06 {vdd}
+ 2.635280e-06 0 2.665200e-06 0 2.665280e-06 {vdd} 2.705200e-06 {vdd} 2.705280e-06 0 2.725200e-06 0
+ 2.725280e-06 {vdd} 2.735200e-06 {vdd} 2.735280e-06 0 2.775200e-06 0 2.775280e-06 {vdd} 2.785200e-06 {vdd}
+ 2.785280e-06 0 2.795200e-06 0 2.795280e-06 {vdd} 2.805200e-06 {vdd} 2.805280e-06 0 2.835200e-06 0
+ 2.835280e-06 {vdd} 2.845200e-06 {vdd} 2.845280e-06 0 2.885200e-06 0 2.885280e-06 {vdd} 2.915200e-06 {vdd}
+ 2.915280e-06 0 2.935200e-06 0 2.935280e-06 {vdd} 2.945200e-06 {vdd} 2.945280e-06 0 3.005200e-06 0
+ 3.005280e-06 {vdd} 3.015200e-06 {vdd} 3.015280e-06 0 3.075200e-06 0 3.075280e-06 {vdd} 3.085200e-06 {vdd}
+ 3.085280e-06 0 3.105200e-06 0 3.105280e-06 {vdd} 3.135200e-06 {vdd} 3.135280e-06 0 3.215200e-06 0
+ 3.215280e-06 {vdd} 3.225200e-06 {vdd} 3.225280e-06 0 3.235200e-06 0 3.235280e-06 {vdd} 3.245200e-06 {vdd}
+ 3.245280e-06 0 3.285200e-06 0 3.285280e-06 {vdd} 3.295200e-06 {vdd} 3.295280e-06 0 3.315200e-06 0
+ 3.315280e-06 {vdd} 3.355200e-06 {vdd} 3.355280e-06 0 3.385200e-06 0 3.385280e-06 {vdd} 3.405200e-06 {vdd}
+ 3.405280e-06 0 3.425200e-06 0 3.425280e-06 {vdd} 3.435200e-06 {vdd} 3.435280e-06 0 3.445200e-06 0
+ 3.445280e-06 {vdd} 3.455200e-06 {vdd} 3.455280e-06 0 3.495200e-06 0 3.495280e-06 {vdd} 3.505200e-06 {vdd}
+ 3.505280e-06 0 3.525200e-06 0 3.525280e-06 {vdd} 3.565200e-06 {vdd} 3.565280e-06 0 3.575200e-06 0
+ 3.575280e-06 {vdd} 3.585200e-06 {vdd} 3.585280e-06 0 3.595200e-06 0 3.595280e-06 {vdd} 3.615200e-06 {vdd}
+ 3.615280e-06 0 3.635200e-06 0 3.635280e-06 {vdd} 3.665200e-06 {vdd} 3.665280e-06 0 3.705200e-06 0
+ 3.705280e-06 {vdd} 3.725200e-06 {vdd} 3.725280e-06 0 3.735200e-06 0 3.735280e-06 {vdd} 3.775200e-06 {vdd}
+ 3.775280e-06 0 3.785200e-06 0 3.785280e-06 {vdd} 3.795200e-06 {vdd} 3.795280e-06 0 3.805200e-06 0
+ 3.805280e-06 {vdd} 3.835200e-06 {vdd} 3.835280e-06 0 3.845200e-06 0 3.845280e-06 {vdd} 3.885200e-06 {vdd}
+ 3.885280e-06 0 3.915200e-06 0 3.915280e-06 {vdd} 3.935200e-06 {vdd} 3.935280e-06 0 3.945200e-06 0
+ 3.945280e-06 {vdd}
+ )
