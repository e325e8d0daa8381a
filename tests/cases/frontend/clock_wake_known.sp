Clock wake measure on known edges, the first word's worst on CKN and the next worst on CKP
* expect: tap_park_mv = 0
* expect: tap_run_mv = 600
* expect: tap_settle_ns = 5.25
* expect: edge_error_first_word_ps = 50
* expect: edge_error_after_word_ps = 1.5
vsupply vdd 0 1.2
vtap xreceiver.tap 0 pwl(0 0 3n 0 7n 0.59 8n 0.597 8.5n 0.599 9n 0.6)
vckp frontp 0 pwl(0.000p 0.000 3295.000p 0.000 3305.000p 1.200 3795.000p 1.200 3805.000p 0.000 4315.000p 0.000 4325.000p 1.200 4815.000p 1.200 4825.000p 0.000 5295.000p 0.000 5305.000p 1.200 5795.000p 1.200 5805.000p 0.000 6295.000p 0.000 6305.000p 1.200 6795.000p 1.200 6805.000p 0.000 7295.000p 0.000 7305.000p 1.200 7795.000p 1.200 7805.000p 0.000 8295.000p 0.000 8305.000p 1.200 8795.000p 1.200 8805.000p 0.000 9295.000p 0.000 9305.000p 1.200 9795.000p 1.200 9805.000p 0.000 10295.000p 0.000 10305.000p 1.200 10795.000p 1.200 10805.000p 0.000 11295.000p 0.000 11305.000p 1.200 11795.000p 1.200 11805.000p 0.000 12295.000p 0.000 12305.000p 1.200 12795.000p 1.200 12805.000p 0.000 13295.000p 0.000 13305.000p 1.200 13795.000p 1.200 13805.000p 0.000 14296.500p 0.000 14306.500p 1.200 14796.500p 1.200 14806.500p 0.000 15295.000p 0.000 15305.000p 1.200 15795.000p 1.200 15805.000p 0.000 16295.000p 0.000 16305.000p 1.200 16795.000p 1.200 16805.000p 0.000 17295.000p 0.000 17305.000p 1.200 17795.000p 1.200 17805.000p 0.000 18295.000p 0.000 18305.000p 1.200 18795.000p 1.200 18805.000p 0.000 19295.000p 0.000 19305.000p 1.200 19795.000p 1.200 19805.000p 0.000 20295.000p 0.000 20305.000p 1.200 20795.000p 1.200 20805.000p 0.000 21295.000p 0.000 21305.000p 1.200 21795.000p 1.200 21805.000p 0.000 22295.000p 0.000 22305.000p 1.200 22795.000p 1.200 22805.000p 0.000 23295.000p 0.000 23305.000p 1.200 23795.000p 1.200 23805.000p 0.000 24295.000p 0.000 24305.000p 1.200 24795.000p 1.200 24805.000p 0.000 25295.000p 0.000 25305.000p 1.200 25795.000p 1.200 25805.000p 0.000 26295.000p 0.000 26305.000p 1.200 26795.000p 1.200 26805.000p 0.000 27295.000p 0.000 27305.000p 1.200 27795.000p 1.200 27805.000p 0.000 28295.000p 0.000 28305.000p 1.200 28795.000p 1.200 28805.000p 0.000 29295.000p 0.000 29305.000p 1.200 29795.000p 1.200 29805.000p 0.000 30295.000p 0.000 30305.000p 1.200 30795.000p 1.200 30805.000p 0.000 31295.000p 0.000 31305.000p 1.200 31795.000p 1.200 31805.000p 0.000 32295.000p 0.000 32305.000p 1.200 32795.000p 1.200 32805.000p 0.000 33295.000p 0.000 33305.000p 1.200 33795.000p 1.200 33805.000p 0.000 34295.000p 0.000 34305.000p 1.200 34795.000p 1.200 34805.000p 0.000 35295.000p 0.000 35305.000p 1.200 35795.000p 1.200 35805.000p 0.000 36295.000p 0.000 36305.000p 1.200 36795.000p 1.200 36805.000p 0.000 37295.000p 0.000 37305.000p 1.200 37795.000p 1.200 37805.000p 0.000 38295.000p 0.000 38305.000p 1.200 38795.000p 1.200 38805.000p 0.000)
vckn frontn 0 pwl(0.000p 0.000 3795.000p 0.000 3805.000p 1.200 4295.000p 1.200 4305.000p 0.000 4795.000p 0.000 4805.000p 1.200 5295.000p 1.200 5305.000p 0.000 5845.000p 0.000 5855.000p 1.200 6345.000p 1.200 6355.000p 0.000 6795.000p 0.000 6805.000p 1.200 7295.000p 1.200 7305.000p 0.000 7795.000p 0.000 7805.000p 1.200 8295.000p 1.200 8305.000p 0.000 8795.000p 0.000 8805.000p 1.200 9295.000p 1.200 9305.000p 0.000 9795.000p 0.000 9805.000p 1.200 10295.000p 1.200 10305.000p 0.000 10795.000p 0.000 10805.000p 1.200 11295.000p 1.200 11305.000p 0.000 11795.000p 0.000 11805.000p 1.200 12295.000p 1.200 12305.000p 0.000 12795.000p 0.000 12805.000p 1.200 13295.000p 1.200 13305.000p 0.000 13795.000p 0.000 13805.000p 1.200 14295.000p 1.200 14305.000p 0.000 14795.000p 0.000 14805.000p 1.200 15295.000p 1.200 15305.000p 0.000 15795.500p 0.000 15805.500p 1.200 16295.500p 1.200 16305.500p 0.000 16795.000p 0.000 16805.000p 1.200 17295.000p 1.200 17305.000p 0.000 17795.000p 0.000 17805.000p 1.200 18295.000p 1.200 18305.000p 0.000 18795.000p 0.000 18805.000p 1.200 19295.000p 1.200 19305.000p 0.000 19795.000p 0.000 19805.000p 1.200 20295.000p 1.200 20305.000p 0.000 20795.000p 0.000 20805.000p 1.200 21295.000p 1.200 21305.000p 0.000 21795.000p 0.000 21805.000p 1.200 22295.000p 1.200 22305.000p 0.000 22795.000p 0.000 22805.000p 1.200 23295.000p 1.200 23305.000p 0.000 23795.000p 0.000 23805.000p 1.200 24295.000p 1.200 24305.000p 0.000 24795.000p 0.000 24805.000p 1.200 25295.000p 1.200 25305.000p 0.000 25795.000p 0.000 25805.000p 1.200 26295.000p 1.200 26305.000p 0.000 26795.000p 0.000 26805.000p 1.200 27295.000p 1.200 27305.000p 0.000 27795.000p 0.000 27805.000p 1.200 28295.000p 1.200 28305.000p 0.000 28795.000p 0.000 28805.000p 1.200 29295.000p 1.200 29305.000p 0.000 29795.000p 0.000 29805.000p 1.200 30295.000p 1.200 30305.000p 0.000 30795.000p 0.000 30805.000p 1.200 31295.000p 1.200 31305.000p 0.000 31795.000p 0.000 31805.000p 1.200 32295.000p 1.200 32305.000p 0.000 32795.000p 0.000 32805.000p 1.200 33295.000p 1.200 33305.000p 0.000 33795.000p 0.000 33805.000p 1.200 34295.000p 1.200 34305.000p 0.000 34795.000p 0.000 34805.000p 1.200 35295.000p 1.200 35305.000p 0.000 35795.000p 0.000 35805.000p 1.200 36295.000p 1.200 36305.000p 0.000 36795.000p 0.000 36805.000p 1.200 37295.000p 1.200 37305.000p 0.000 37795.000p 0.000 37805.000p 1.200 38295.000p 1.200 38305.000p 0.000 38795.000p 0.000 38805.000p 1.200 39295.000p 1.200 39305.000p 0.000)
.tran 1p 40n 0 10p
.include benches/blocks/clock_wake_meas.spice
.end
