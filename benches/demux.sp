demux: demux tree from the slicer bank and clock buffer to its converters
* written by tools/demux/write_bench.py

.include ../spice/demux_tree.spice
.include parts/clock_load.spice

* supplies ramped from 0 V, the tree on its own pair for its power
vvcc_bench vcc 0 pwl(0 0 1n {vcc})
vvdd_bench vdd 0 pwl(0 0 1n {vdd})
vvcc_tree vcc_tree 0 pwl(0 0 1n {vcc})
vvdd_tree vdd_tree 0 pwl(0 0 1n {vdd})

* bias, lines across the slice (600 um and 400 um)
iref vcc iref pwl(0 0 1n 100u)
xbias iref bias_tail bias_cmos vcc vdd 0 bias_generator
cwire_bias_tail bias_tail 0 120f
cwire_bias_cmos bias_cmos 0 80f

* bench clock, 8 GHz, 50 ohm per side, at the common mode of the buffer's termination
vclock_common clock_common 0 pwl(0 0 1n {vcc-0.5})
vclock_p clock_source_p clock_common pwl(0.00p 0.0000 1000.00p -0.2500 18100.00p -0.2500 18115.00p
+ 0.2500 18162.50p 0.2500 18177.50p -0.2500 18225.00p -0.2500 18240.00p 0.2500 18287.50p 0.2500
+ 18302.50p -0.2500 18350.00p -0.2500 18365.00p 0.2500 18412.50p 0.2500 18427.50p -0.2500
+ 18475.00p -0.2500 18490.00p 0.2500 18537.50p 0.2500 18552.50p -0.2500 18600.00p -0.2500
+ 18615.00p 0.2500 18662.50p 0.2500 18677.50p -0.2500 18725.00p -0.2500 18740.00p 0.2500 18787.50p
+ 0.2500 18802.50p -0.2500 18850.00p -0.2500 18865.00p 0.2500 18912.50p 0.2500 18927.50p -0.2500
+ 18975.00p -0.2500 18990.00p 0.2500 19037.50p 0.2500 19052.50p -0.2500 19100.00p -0.2500
+ 19115.00p 0.2500 19162.50p 0.2500 19177.50p -0.2500 19225.00p -0.2500 19240.00p 0.2500 19287.50p
+ 0.2500 19302.50p -0.2500 19350.00p -0.2500 19365.00p 0.2500 19412.50p 0.2500 19427.50p -0.2500
+ 19475.00p -0.2500 19490.00p 0.2500 19537.50p 0.2500 19552.50p -0.2500 19600.00p -0.2500
+ 19615.00p 0.2500 19662.50p 0.2500 19677.50p -0.2500 19725.00p -0.2500 19740.00p 0.2500 19787.50p
+ 0.2500 19802.50p -0.2500 19850.00p -0.2500 19865.00p 0.2500 19912.50p 0.2500 19927.50p -0.2500
+ 19975.00p -0.2500 19990.00p 0.2500 20037.50p 0.2500 20052.50p -0.2500 20100.00p -0.2500
+ 20115.00p 0.2500 20162.50p 0.2500 20177.50p -0.2500 20225.00p -0.2500 20240.00p 0.2500 20287.50p
+ 0.2500 20302.50p -0.2500 20350.00p -0.2500 20365.00p 0.2500 20412.50p 0.2500 20427.50p -0.2500
+ 20475.00p -0.2500 20490.00p 0.2500 20537.50p 0.2500 20552.50p -0.2500 20600.00p -0.2500
+ 20615.00p 0.2500 20662.50p 0.2500 20677.50p -0.2500 20725.00p -0.2500 20740.00p 0.2500 20787.50p
+ 0.2500 20802.50p -0.2500 20850.00p -0.2500 20865.00p 0.2500 20912.50p 0.2500 20927.50p -0.2500
+ 20975.00p -0.2500 20990.00p 0.2500 21037.50p 0.2500 21052.50p -0.2500 21100.00p -0.2500
+ 21115.00p 0.2500 21162.50p 0.2500 21177.50p -0.2500 21225.00p -0.2500 21240.00p 0.2500 21287.50p
+ 0.2500 21302.50p -0.2500 21350.00p -0.2500 21365.00p 0.2500 21412.50p 0.2500 21427.50p -0.2500
+ 21475.00p -0.2500 21490.00p 0.2500 21537.50p 0.2500 21552.50p -0.2500 21600.00p -0.2500
+ 21615.00p 0.2500 21662.50p 0.2500 21677.50p -0.2500 21725.00p -0.2500 21740.00p 0.2500 21787.50p
+ 0.2500 21802.50p -0.2500 21850.00p -0.2500 21865.00p 0.2500 21912.50p 0.2500 21927.50p -0.2500
+ 21975.00p -0.2500 21990.00p 0.2500 22037.50p 0.2500 22052.50p -0.2500 22100.00p -0.2500
+ 22115.00p 0.2500 22162.50p 0.2500 22177.50p -0.2500 22225.00p -0.2500 22240.00p 0.2500 22287.50p
+ 0.2500 22302.50p -0.2500 22350.00p -0.2500 22365.00p 0.2500 22412.50p 0.2500 22427.50p -0.2500
+ 22475.00p -0.2500 22490.00p 0.2500 22537.50p 0.2500 22552.50p -0.2500 22600.00p -0.2500
+ 22615.00p 0.2500 22662.50p 0.2500 22677.50p -0.2500 22725.00p -0.2500 22740.00p 0.2500 22787.50p
+ 0.2500 22802.50p -0.2500 22850.00p -0.2500 22865.00p 0.2500 22912.50p 0.2500 22927.50p -0.2500
+ 22975.00p -0.2500 22990.00p 0.2500 23037.50p 0.2500 23052.50p -0.2500 23100.00p -0.2500
+ 23115.00p 0.2500 23162.50p 0.2500 23177.50p -0.2500 23225.00p -0.2500 23240.00p 0.2500 23287.50p
+ 0.2500 23302.50p -0.2500 23350.00p -0.2500 23365.00p 0.2500 23412.50p 0.2500 23427.50p -0.2500
+ 23475.00p -0.2500 23490.00p 0.2500 23537.50p 0.2500 23552.50p -0.2500 23600.00p -0.2500
+ 23615.00p 0.2500 23662.50p 0.2500 23677.50p -0.2500 23725.00p -0.2500 23740.00p 0.2500 23787.50p
+ 0.2500 23802.50p -0.2500 23850.00p -0.2500 23865.00p 0.2500 23912.50p 0.2500 23927.50p -0.2500
+ 23975.00p -0.2500 23990.00p 0.2500 24037.50p 0.2500 24052.50p -0.2500 24100.00p -0.2500
+ 24115.00p 0.2500 24162.50p 0.2500 24177.50p -0.2500 24225.00p -0.2500 24240.00p 0.2500 24287.50p
+ 0.2500 24302.50p -0.2500 24350.00p -0.2500 24365.00p 0.2500 24412.50p 0.2500 24427.50p -0.2500
+ 24475.00p -0.2500 24490.00p 0.2500 24537.50p 0.2500 24552.50p -0.2500 24600.00p -0.2500
+ 24615.00p 0.2500 24662.50p 0.2500 24677.50p -0.2500 24725.00p -0.2500 24740.00p 0.2500 24787.50p
+ 0.2500 24802.50p -0.2500 24850.00p -0.2500 24865.00p 0.2500 24912.50p 0.2500 24927.50p -0.2500
+ 24975.00p -0.2500 24990.00p 0.2500 25037.50p 0.2500 25052.50p -0.2500 25100.00p -0.2500
+ 25115.00p 0.2500 25162.50p 0.2500 25177.50p -0.2500 25225.00p -0.2500 25240.00p 0.2500 25287.50p
+ 0.2500 25302.50p -0.2500 25350.00p -0.2500 25365.00p 0.2500 25412.50p 0.2500 25427.50p -0.2500
+ 25475.00p -0.2500 25490.00p 0.2500 25537.50p 0.2500 25552.50p -0.2500 25600.00p -0.2500
+ 25615.00p 0.2500 25662.50p 0.2500 25677.50p -0.2500 25725.00p -0.2500 25740.00p 0.2500 25787.50p
+ 0.2500 25802.50p -0.2500 25850.00p -0.2500 25865.00p 0.2500 25912.50p 0.2500 25927.50p -0.2500
+ 25975.00p -0.2500 25990.00p 0.2500 26037.50p 0.2500 26052.50p -0.2500 26100.00p -0.2500
+ 26115.00p 0.2500 26162.50p 0.2500 26177.50p -0.2500 26225.00p -0.2500 26240.00p 0.2500 26287.50p
+ 0.2500 26302.50p -0.2500 26350.00p -0.2500 26365.00p 0.2500 26412.50p 0.2500 26427.50p -0.2500
+ 26475.00p -0.2500 26490.00p 0.2500 26537.50p 0.2500 26552.50p -0.2500 26600.00p -0.2500
+ 26615.00p 0.2500 26662.50p 0.2500 26677.50p -0.2500 26725.00p -0.2500 26740.00p 0.2500 26787.50p
+ 0.2500 26802.50p -0.2500 26850.00p -0.2500 26865.00p 0.2500 26912.50p 0.2500 26927.50p -0.2500
+ 26975.00p -0.2500 26990.00p 0.2500 27037.50p 0.2500 27052.50p -0.2500 27100.00p -0.2500
+ 27115.00p 0.2500 27162.50p 0.2500 27177.50p -0.2500 27225.00p -0.2500 27240.00p 0.2500 27287.50p
+ 0.2500 27302.50p -0.2500 27350.00p -0.2500 27365.00p 0.2500 27412.50p 0.2500 27427.50p -0.2500
+ 27475.00p -0.2500 27490.00p 0.2500 27537.50p 0.2500 27552.50p -0.2500 27600.00p -0.2500
+ 27615.00p 0.2500 27662.50p 0.2500 27677.50p -0.2500 27725.00p -0.2500 27740.00p 0.2500 27787.50p
+ 0.2500 27802.50p -0.2500 27850.00p -0.2500 27865.00p 0.2500 27912.50p 0.2500 27927.50p -0.2500
+ 27975.00p -0.2500 27990.00p 0.2500 28037.50p 0.2500 28052.50p -0.2500 28100.00p -0.2500
+ 28115.00p 0.2500 28162.50p 0.2500 28177.50p -0.2500 28225.00p -0.2500 28240.00p 0.2500 28287.50p
+ 0.2500 28302.50p -0.2500 28350.00p -0.2500 28365.00p 0.2500 28412.50p 0.2500 28427.50p -0.2500
+ 28475.00p -0.2500 28490.00p 0.2500 28537.50p 0.2500 28552.50p -0.2500 28600.00p -0.2500
+ 28615.00p 0.2500 28662.50p 0.2500 28677.50p -0.2500 28725.00p -0.2500 28740.00p 0.2500 28787.50p
+ 0.2500 28802.50p -0.2500 28850.00p -0.2500 28865.00p 0.2500 28912.50p 0.2500 28927.50p -0.2500
+ 28975.00p -0.2500 28990.00p 0.2500 29037.50p 0.2500 29052.50p -0.2500 29100.00p -0.2500
+ 29115.00p 0.2500 29162.50p 0.2500 29177.50p -0.2500 29225.00p -0.2500 29240.00p 0.2500 29287.50p
+ 0.2500 29302.50p -0.2500 29350.00p -0.2500 29365.00p 0.2500 29412.50p 0.2500 29427.50p -0.2500
+ 29475.00p -0.2500 29490.00p 0.2500 29537.50p 0.2500 29552.50p -0.2500 29600.00p -0.2500
+ 29615.00p 0.2500 29662.50p 0.2500 29677.50p -0.2500 29725.00p -0.2500 29740.00p 0.2500 29787.50p
+ 0.2500 29802.50p -0.2500 29850.00p -0.2500 29865.00p 0.2500 29912.50p 0.2500 29927.50p -0.2500
+ 29975.00p -0.2500 29990.00p 0.2500 30037.50p 0.2500 30052.50p -0.2500 30100.00p -0.2500
+ 30115.00p 0.2500 30162.50p 0.2500 30177.50p -0.2500 30225.00p -0.2500 30240.00p 0.2500 30287.50p
+ 0.2500 30302.50p -0.2500 30350.00p -0.2500 30365.00p 0.2500 30412.50p 0.2500 30427.50p -0.2500
+ 30475.00p -0.2500 30490.00p 0.2500 30537.50p 0.2500 30552.50p -0.2500 30600.00p -0.2500
+ 30615.00p 0.2500 30662.50p 0.2500 30677.50p -0.2500 30725.00p -0.2500 30740.00p 0.2500 30787.50p
+ 0.2500 30802.50p -0.2500 30850.00p -0.2500 30865.00p 0.2500 30912.50p 0.2500 30927.50p -0.2500
+ 30975.00p -0.2500 30990.00p 0.2500 31037.50p 0.2500 31052.50p -0.2500 31100.00p -0.2500
+ 31115.00p 0.2500 31162.50p 0.2500 31177.50p -0.2500 31225.00p -0.2500 31240.00p 0.2500 31287.50p
+ 0.2500 31302.50p -0.2500 31350.00p -0.2500 31365.00p 0.2500 31412.50p 0.2500 31427.50p -0.2500
+ 31475.00p -0.2500 31490.00p 0.2500 31537.50p 0.2500 31552.50p -0.2500 31600.00p -0.2500
+ 31615.00p 0.2500 31662.50p 0.2500 31677.50p -0.2500 31725.00p -0.2500 31740.00p 0.2500 31787.50p
+ 0.2500 31802.50p -0.2500 31850.00p -0.2500 31865.00p 0.2500 31912.50p 0.2500 31927.50p -0.2500
+ 31975.00p -0.2500 31990.00p 0.2500 32037.50p 0.2500 32052.50p -0.2500)
vclock_n clock_source_n clock_common pwl(0.00p 0.0000 1000.00p 0.2500 18100.00p 0.2500 18115.00p
+ -0.2500 18162.50p -0.2500 18177.50p 0.2500 18225.00p 0.2500 18240.00p -0.2500 18287.50p -0.2500
+ 18302.50p 0.2500 18350.00p 0.2500 18365.00p -0.2500 18412.50p -0.2500 18427.50p 0.2500 18475.00p
+ 0.2500 18490.00p -0.2500 18537.50p -0.2500 18552.50p 0.2500 18600.00p 0.2500 18615.00p -0.2500
+ 18662.50p -0.2500 18677.50p 0.2500 18725.00p 0.2500 18740.00p -0.2500 18787.50p -0.2500
+ 18802.50p 0.2500 18850.00p 0.2500 18865.00p -0.2500 18912.50p -0.2500 18927.50p 0.2500 18975.00p
+ 0.2500 18990.00p -0.2500 19037.50p -0.2500 19052.50p 0.2500 19100.00p 0.2500 19115.00p -0.2500
+ 19162.50p -0.2500 19177.50p 0.2500 19225.00p 0.2500 19240.00p -0.2500 19287.50p -0.2500
+ 19302.50p 0.2500 19350.00p 0.2500 19365.00p -0.2500 19412.50p -0.2500 19427.50p 0.2500 19475.00p
+ 0.2500 19490.00p -0.2500 19537.50p -0.2500 19552.50p 0.2500 19600.00p 0.2500 19615.00p -0.2500
+ 19662.50p -0.2500 19677.50p 0.2500 19725.00p 0.2500 19740.00p -0.2500 19787.50p -0.2500
+ 19802.50p 0.2500 19850.00p 0.2500 19865.00p -0.2500 19912.50p -0.2500 19927.50p 0.2500 19975.00p
+ 0.2500 19990.00p -0.2500 20037.50p -0.2500 20052.50p 0.2500 20100.00p 0.2500 20115.00p -0.2500
+ 20162.50p -0.2500 20177.50p 0.2500 20225.00p 0.2500 20240.00p -0.2500 20287.50p -0.2500
+ 20302.50p 0.2500 20350.00p 0.2500 20365.00p -0.2500 20412.50p -0.2500 20427.50p 0.2500 20475.00p
+ 0.2500 20490.00p -0.2500 20537.50p -0.2500 20552.50p 0.2500 20600.00p 0.2500 20615.00p -0.2500
+ 20662.50p -0.2500 20677.50p 0.2500 20725.00p 0.2500 20740.00p -0.2500 20787.50p -0.2500
+ 20802.50p 0.2500 20850.00p 0.2500 20865.00p -0.2500 20912.50p -0.2500 20927.50p 0.2500 20975.00p
+ 0.2500 20990.00p -0.2500 21037.50p -0.2500 21052.50p 0.2500 21100.00p 0.2500 21115.00p -0.2500
+ 21162.50p -0.2500 21177.50p 0.2500 21225.00p 0.2500 21240.00p -0.2500 21287.50p -0.2500
+ 21302.50p 0.2500 21350.00p 0.2500 21365.00p -0.2500 21412.50p -0.2500 21427.50p 0.2500 21475.00p
+ 0.2500 21490.00p -0.2500 21537.50p -0.2500 21552.50p 0.2500 21600.00p 0.2500 21615.00p -0.2500
+ 21662.50p -0.2500 21677.50p 0.2500 21725.00p 0.2500 21740.00p -0.2500 21787.50p -0.2500
+ 21802.50p 0.2500 21850.00p 0.2500 21865.00p -0.2500 21912.50p -0.2500 21927.50p 0.2500 21975.00p
+ 0.2500 21990.00p -0.2500 22037.50p -0.2500 22052.50p 0.2500 22100.00p 0.2500 22115.00p -0.2500
+ 22162.50p -0.2500 22177.50p 0.2500 22225.00p 0.2500 22240.00p -0.2500 22287.50p -0.2500
+ 22302.50p 0.2500 22350.00p 0.2500 22365.00p -0.2500 22412.50p -0.2500 22427.50p 0.2500 22475.00p
+ 0.2500 22490.00p -0.2500 22537.50p -0.2500 22552.50p 0.2500 22600.00p 0.2500 22615.00p -0.2500
+ 22662.50p -0.2500 22677.50p 0.2500 22725.00p 0.2500 22740.00p -0.2500 22787.50p -0.2500
+ 22802.50p 0.2500 22850.00p 0.2500 22865.00p -0.2500 22912.50p -0.2500 22927.50p 0.2500 22975.00p
+ 0.2500 22990.00p -0.2500 23037.50p -0.2500 23052.50p 0.2500 23100.00p 0.2500 23115.00p -0.2500
+ 23162.50p -0.2500 23177.50p 0.2500 23225.00p 0.2500 23240.00p -0.2500 23287.50p -0.2500
+ 23302.50p 0.2500 23350.00p 0.2500 23365.00p -0.2500 23412.50p -0.2500 23427.50p 0.2500 23475.00p
+ 0.2500 23490.00p -0.2500 23537.50p -0.2500 23552.50p 0.2500 23600.00p 0.2500 23615.00p -0.2500
+ 23662.50p -0.2500 23677.50p 0.2500 23725.00p 0.2500 23740.00p -0.2500 23787.50p -0.2500
+ 23802.50p 0.2500 23850.00p 0.2500 23865.00p -0.2500 23912.50p -0.2500 23927.50p 0.2500 23975.00p
+ 0.2500 23990.00p -0.2500 24037.50p -0.2500 24052.50p 0.2500 24100.00p 0.2500 24115.00p -0.2500
+ 24162.50p -0.2500 24177.50p 0.2500 24225.00p 0.2500 24240.00p -0.2500 24287.50p -0.2500
+ 24302.50p 0.2500 24350.00p 0.2500 24365.00p -0.2500 24412.50p -0.2500 24427.50p 0.2500 24475.00p
+ 0.2500 24490.00p -0.2500 24537.50p -0.2500 24552.50p 0.2500 24600.00p 0.2500 24615.00p -0.2500
+ 24662.50p -0.2500 24677.50p 0.2500 24725.00p 0.2500 24740.00p -0.2500 24787.50p -0.2500
+ 24802.50p 0.2500 24850.00p 0.2500 24865.00p -0.2500 24912.50p -0.2500 24927.50p 0.2500 24975.00p
+ 0.2500 24990.00p -0.2500 25037.50p -0.2500 25052.50p 0.2500 25100.00p 0.2500 25115.00p -0.2500
+ 25162.50p -0.2500 25177.50p 0.2500 25225.00p 0.2500 25240.00p -0.2500 25287.50p -0.2500
+ 25302.50p 0.2500 25350.00p 0.2500 25365.00p -0.2500 25412.50p -0.2500 25427.50p 0.2500 25475.00p
+ 0.2500 25490.00p -0.2500 25537.50p -0.2500 25552.50p 0.2500 25600.00p 0.2500 25615.00p -0.2500
+ 25662.50p -0.2500 25677.50p 0.2500 25725.00p 0.2500 25740.00p -0.2500 25787.50p -0.2500
+ 25802.50p 0.2500 25850.00p 0.2500 25865.00p -0.2500 25912.50p -0.2500 25927.50p 0.2500 25975.00p
+ 0.2500 25990.00p -0.2500 26037.50p -0.2500 26052.50p 0.2500 26100.00p 0.2500 26115.00p -0.2500
+ 26162.50p -0.2500 26177.50p 0.2500 26225.00p 0.2500 26240.00p -0.2500 26287.50p -0.2500
+ 26302.50p 0.2500 26350.00p 0.2500 26365.00p -0.2500 26412.50p -0.2500 26427.50p 0.2500 26475.00p
+ 0.2500 26490.00p -0.2500 26537.50p -0.2500 26552.50p 0.2500 26600.00p 0.2500 26615.00p -0.2500
+ 26662.50p -0.2500 26677.50p 0.2500 26725.00p 0.2500 26740.00p -0.2500 26787.50p -0.2500
+ 26802.50p 0.2500 26850.00p 0.2500 26865.00p -0.2500 26912.50p -0.2500 26927.50p 0.2500 26975.00p
+ 0.2500 26990.00p -0.2500 27037.50p -0.2500 27052.50p 0.2500 27100.00p 0.2500 27115.00p -0.2500
+ 27162.50p -0.2500 27177.50p 0.2500 27225.00p 0.2500 27240.00p -0.2500 27287.50p -0.2500
+ 27302.50p 0.2500 27350.00p 0.2500 27365.00p -0.2500 27412.50p -0.2500 27427.50p 0.2500 27475.00p
+ 0.2500 27490.00p -0.2500 27537.50p -0.2500 27552.50p 0.2500 27600.00p 0.2500 27615.00p -0.2500
+ 27662.50p -0.2500 27677.50p 0.2500 27725.00p 0.2500 27740.00p -0.2500 27787.50p -0.2500
+ 27802.50p 0.2500 27850.00p 0.2500 27865.00p -0.2500 27912.50p -0.2500 27927.50p 0.2500 27975.00p
+ 0.2500 27990.00p -0.2500 28037.50p -0.2500 28052.50p 0.2500 28100.00p 0.2500 28115.00p -0.2500
+ 28162.50p -0.2500 28177.50p 0.2500 28225.00p 0.2500 28240.00p -0.2500 28287.50p -0.2500
+ 28302.50p 0.2500 28350.00p 0.2500 28365.00p -0.2500 28412.50p -0.2500 28427.50p 0.2500 28475.00p
+ 0.2500 28490.00p -0.2500 28537.50p -0.2500 28552.50p 0.2500 28600.00p 0.2500 28615.00p -0.2500
+ 28662.50p -0.2500 28677.50p 0.2500 28725.00p 0.2500 28740.00p -0.2500 28787.50p -0.2500
+ 28802.50p 0.2500 28850.00p 0.2500 28865.00p -0.2500 28912.50p -0.2500 28927.50p 0.2500 28975.00p
+ 0.2500 28990.00p -0.2500 29037.50p -0.2500 29052.50p 0.2500 29100.00p 0.2500 29115.00p -0.2500
+ 29162.50p -0.2500 29177.50p 0.2500 29225.00p 0.2500 29240.00p -0.2500 29287.50p -0.2500
+ 29302.50p 0.2500 29350.00p 0.2500 29365.00p -0.2500 29412.50p -0.2500 29427.50p 0.2500 29475.00p
+ 0.2500 29490.00p -0.2500 29537.50p -0.2500 29552.50p 0.2500 29600.00p 0.2500 29615.00p -0.2500
+ 29662.50p -0.2500 29677.50p 0.2500 29725.00p 0.2500 29740.00p -0.2500 29787.50p -0.2500
+ 29802.50p 0.2500 29850.00p 0.2500 29865.00p -0.2500 29912.50p -0.2500 29927.50p 0.2500 29975.00p
+ 0.2500 29990.00p -0.2500 30037.50p -0.2500 30052.50p 0.2500 30100.00p 0.2500 30115.00p -0.2500
+ 30162.50p -0.2500 30177.50p 0.2500 30225.00p 0.2500 30240.00p -0.2500 30287.50p -0.2500
+ 30302.50p 0.2500 30350.00p 0.2500 30365.00p -0.2500 30412.50p -0.2500 30427.50p 0.2500 30475.00p
+ 0.2500 30490.00p -0.2500 30537.50p -0.2500 30552.50p 0.2500 30600.00p 0.2500 30615.00p -0.2500
+ 30662.50p -0.2500 30677.50p 0.2500 30725.00p 0.2500 30740.00p -0.2500 30787.50p -0.2500
+ 30802.50p 0.2500 30850.00p 0.2500 30865.00p -0.2500 30912.50p -0.2500 30927.50p 0.2500 30975.00p
+ 0.2500 30990.00p -0.2500 31037.50p -0.2500 31052.50p 0.2500 31100.00p 0.2500 31115.00p -0.2500
+ 31162.50p -0.2500 31177.50p 0.2500 31225.00p 0.2500 31240.00p -0.2500 31287.50p -0.2500
+ 31302.50p 0.2500 31350.00p 0.2500 31365.00p -0.2500 31412.50p -0.2500 31427.50p 0.2500 31475.00p
+ 0.2500 31490.00p -0.2500 31537.50p -0.2500 31552.50p 0.2500 31600.00p 0.2500 31615.00p -0.2500
+ 31662.50p -0.2500 31677.50p 0.2500 31725.00p 0.2500 31740.00p -0.2500 31787.50p -0.2500
+ 31802.50p 0.2500 31850.00p 0.2500 31865.00p -0.2500 31912.50p -0.2500 31927.50p 0.2500 31975.00p
+ 0.2500 31990.00p -0.2500 32037.50p -0.2500 32052.50p 0.2500)
rclock_p clock_source_p clock_in_p 50
rclock_n clock_source_n clock_in_n 50
xbuffer clock_in_p clock_in_n clk_p clk_n vcc 0 bias_tail clock_buffer
* buffer to the slicer bank and divider_rank1 (120 um)
cwire_clk_p clk_p 0 24f
cwire_clk_n clk_n 0 24f

* reset, vdd level
* It crosses vdd/2 1.1 ns after the clock starts, 140 ps before a rising edge of the
* buffered clock, so the dividers let go 45 to 90 ps before that edge at every corner
* and rank 1 always starts on it.
vreset reset_source 0 pwl(0 0 1n {vdd} 19.08n {vdd} 19.12n 0)
rreset reset_source reset 200

* data at the slicer input, 16 Gb/s PRBS7 at two sizes, 50 ohm per side
vdata_common data_common 0 pwl(0 0 1n {vcc-0.5})
vdata_p data_source_p data_common pwl(0.00p 0.0000 17985.00p 0.0000 18000.00p 0.1500 18325.75p
+ 0.1500 18340.75p -0.0375 18575.75p -0.0375 18590.75p -0.1500 18700.75p -0.1500 18715.75p 0.1500
+ 18763.25p 0.1500 18778.25p -0.1500 19075.75p -0.1500 19090.75p 0.1500 19200.75p 0.1500 19215.75p
+ -0.1500 19263.25p -0.1500 19278.25p -0.0375 19388.25p -0.0375 19403.25p -0.1500 19450.75p
+ -0.1500 19465.75p 0.1500 19513.25p 0.1500 19528.25p -0.1500 19575.75p -0.1500 19590.75p 0.1500
+ 19638.25p 0.1500 19653.25p -0.1500 19763.25p -0.1500 19778.25p -0.0375 19825.75p -0.0375
+ 19840.75p 0.1500 20013.25p 0.1500 20028.25p 0.0375 20075.75p 0.0375 20090.75p -0.1500 20200.75p
+ -0.1500 20215.75p 0.0375 20263.25p 0.0375 20278.25p -0.0375 20450.75p -0.0375 20465.75p 0.1500
+ 20513.25p 0.1500 20528.25p -0.1500 20575.75p -0.1500 20590.75p 0.0375 20638.25p 0.0375 20653.25p
+ 0.1500 20700.75p 0.1500 20715.75p -0.1500 20825.75p -0.1500 20840.75p 0.1500 20888.25p 0.1500
+ 20903.25p 0.0375 20950.75p 0.0375 20965.75p 0.1500 21013.25p 0.1500 21028.25p -0.1500 21075.75p
+ -0.1500 21090.75p 0.1500 21138.25p 0.1500 21153.25p -0.1500 21200.75p -0.1500 21215.75p 0.1500
+ 21263.25p 0.1500 21278.25p -0.1500 21388.25p -0.1500 21403.25p 0.1500 21513.25p 0.1500 21528.25p
+ 0.0375 21638.25p 0.0375 21653.25p 0.1500 21700.75p 0.1500 21715.75p -0.1500 21763.25p -0.1500
+ 21778.25p 0.1500 21825.75p 0.1500 21840.75p -0.1500 21950.75p -0.1500 21965.75p -0.0375
+ 22013.25p -0.0375 22028.25p -0.1500 22075.75p -0.1500 22090.75p 0.1500 22263.25p 0.1500
+ 22278.25p -0.1500 22388.25p -0.1500 22403.25p -0.0375 22450.75p -0.0375 22465.75p 0.1500
+ 22513.25p 0.1500 22528.25p -0.1500 22638.25p -0.1500 22653.25p 0.1500 22700.75p 0.1500 22715.75p
+ -0.1500 22825.75p -0.1500 22840.75p 0.0375 22950.75p 0.0375 22965.75p -0.1500 23013.25p -0.1500
+ 23028.25p 0.1500 23138.25p 0.1500 23153.25p -0.1500 23200.75p -0.1500 23215.75p 0.1500 23263.25p
+ 0.1500 23278.25p -0.1500 23325.75p -0.1500 23340.75p 0.0375 23388.25p 0.0375 23403.25p 0.1500
+ 23450.75p 0.1500 23465.75p -0.1500 23513.25p -0.1500 23528.25p 0.0375 23638.25p 0.0375 23653.25p
+ 0.1500 23763.25p 0.1500 23778.25p -0.1500 23825.75p -0.1500 23840.75p 0.1500 23888.25p 0.1500
+ 23903.25p 0.0375 23950.75p 0.0375 23965.75p -0.0375 24013.25p -0.0375 24028.25p -0.1500
+ 24138.25p -0.1500 24153.25p 0.1500 24263.25p 0.1500 24278.25p -0.1500 24325.75p -0.1500
+ 24340.75p 0.1500 24388.25p 0.1500 24403.25p -0.1500 24513.25p -0.1500 24528.25p 0.1500 24575.75p
+ 0.1500 24590.75p -0.1500 24638.25p -0.1500 24653.25p 0.1500 24825.75p 0.1500 24840.75p -0.1500
+ 24888.25p -0.1500 24903.25p 0.0375 25013.25p 0.0375 25028.25p 0.1500 25075.75p 0.1500 25090.75p
+ -0.1500 25138.25p -0.1500 25153.25p -0.0375 25200.75p -0.0375 25215.75p 0.1500 25325.75p 0.1500
+ 25340.75p -0.1500 25388.25p -0.1500 25403.25p -0.0375 25450.75p -0.0375 25465.75p 0.0375
+ 25513.25p 0.0375 25528.25p -0.1500 25575.75p -0.1500 25590.75p 0.1500 25638.25p 0.1500 25653.25p
+ -0.0375 25700.75p -0.0375 25715.75p 0.0375 25763.25p 0.0375 25778.25p -0.1500 25825.75p -0.1500
+ 25840.75p 0.1500 25888.25p 0.1500 25903.25p 0.0375 26263.25p 0.0375 26278.25p -0.0375 26325.75p
+ -0.0375 26340.75p -0.1500 26450.75p -0.1500 26465.75p -0.0375 26638.25p -0.0375 26653.25p 0.1500
+ 26700.75p 0.1500 26715.75p -0.1500 26763.25p -0.1500 26778.25p -0.0375 26888.25p -0.0375
+ 26903.25p -0.1500 27013.25p -0.1500 27028.25p 0.1500 27075.75p 0.1500 27090.75p 0.0375 27138.25p
+ 0.0375 27153.25p -0.0375 27263.25p -0.0375 27278.25p -0.1500 27388.25p -0.1500 27403.25p 0.0375
+ 27450.75p 0.0375 27465.75p -0.1500 27513.25p -0.1500 27528.25p 0.1500 27575.75p 0.1500 27590.75p
+ -0.1500 27700.75p -0.1500 27715.75p -0.0375 27763.25p -0.0375 27778.25p 0.1500 28013.25p 0.1500
+ 28028.25p -0.1500 28138.25p -0.1500 28153.25p 0.1500 28200.75p 0.1500 28215.75p -0.1500
+ 28325.75p -0.1500 28340.75p -0.0375 28388.25p -0.0375 28403.25p 0.0375 28450.75p 0.0375
+ 28465.75p -0.0375 28513.25p -0.0375 28528.25p 0.1500 28638.25p 0.1500 28653.25p -0.1500
+ 28763.25p -0.1500 28778.25p 0.1500 28950.75p 0.1500 28965.75p -0.1500 29013.25p -0.1500
+ 29028.25p 0.1500 29075.75p 0.1500 29090.75p -0.1500 29138.25p -0.1500 29153.25p 0.0375 29200.75p
+ 0.0375 29215.75p -0.1500 29325.75p -0.1500 29340.75p 0.1500 29638.25p 0.1500 29653.25p -0.0375
+ 29700.75p -0.0375 29715.75p 0.1500 29763.25p 0.1500 29778.25p -0.1500 29825.75p -0.1500
+ 29840.75p -0.0375 29950.75p -0.0375 29965.75p -0.1500 30013.25p -0.1500 30028.25p 0.1500
+ 30200.75p 0.1500 30215.75p -0.0375 30388.25p -0.0375 30403.25p 0.1500 30450.75p 0.1500 30465.75p
+ -0.1500 30575.75p -0.1500 30590.75p 0.1500 30638.25p 0.1500 30653.25p -0.1500 30763.25p -0.1500
+ 30778.25p 0.1500 30888.25p 0.1500 30903.25p -0.1500 30950.75p -0.1500 30965.75p 0.0375 31013.25p
+ 0.0375 31028.25p 0.1500 31075.75p 0.1500 31090.75p -0.1500 31138.25p -0.1500 31153.25p 0.1500
+ 31200.75p 0.1500 31215.75p -0.1500 31263.25p -0.1500 31278.25p 0.1500 31388.25p 0.1500 31403.25p
+ -0.1500 31450.75p -0.1500 31465.75p 0.1500 31638.25p 0.1500 31653.25p 0.0375 31700.75p 0.0375
+ 31715.75p -0.1500 31763.25p -0.1500 31778.25p 0.1500 31825.75p 0.1500 31840.75p 0.0375 31888.25p
+ 0.0375 31903.25p -0.1500 32013.25p -0.1500 32028.25p -0.0375)
vdata_n data_source_n data_common pwl(0.00p 0.0000 17985.00p 0.0000 18000.00p -0.1500 18325.75p
+ -0.1500 18340.75p 0.0375 18575.75p 0.0375 18590.75p 0.1500 18700.75p 0.1500 18715.75p -0.1500
+ 18763.25p -0.1500 18778.25p 0.1500 19075.75p 0.1500 19090.75p -0.1500 19200.75p -0.1500
+ 19215.75p 0.1500 19263.25p 0.1500 19278.25p 0.0375 19388.25p 0.0375 19403.25p 0.1500 19450.75p
+ 0.1500 19465.75p -0.1500 19513.25p -0.1500 19528.25p 0.1500 19575.75p 0.1500 19590.75p -0.1500
+ 19638.25p -0.1500 19653.25p 0.1500 19763.25p 0.1500 19778.25p 0.0375 19825.75p 0.0375 19840.75p
+ -0.1500 20013.25p -0.1500 20028.25p -0.0375 20075.75p -0.0375 20090.75p 0.1500 20200.75p 0.1500
+ 20215.75p -0.0375 20263.25p -0.0375 20278.25p 0.0375 20450.75p 0.0375 20465.75p -0.1500
+ 20513.25p -0.1500 20528.25p 0.1500 20575.75p 0.1500 20590.75p -0.0375 20638.25p -0.0375
+ 20653.25p -0.1500 20700.75p -0.1500 20715.75p 0.1500 20825.75p 0.1500 20840.75p -0.1500
+ 20888.25p -0.1500 20903.25p -0.0375 20950.75p -0.0375 20965.75p -0.1500 21013.25p -0.1500
+ 21028.25p 0.1500 21075.75p 0.1500 21090.75p -0.1500 21138.25p -0.1500 21153.25p 0.1500 21200.75p
+ 0.1500 21215.75p -0.1500 21263.25p -0.1500 21278.25p 0.1500 21388.25p 0.1500 21403.25p -0.1500
+ 21513.25p -0.1500 21528.25p -0.0375 21638.25p -0.0375 21653.25p -0.1500 21700.75p -0.1500
+ 21715.75p 0.1500 21763.25p 0.1500 21778.25p -0.1500 21825.75p -0.1500 21840.75p 0.1500 21950.75p
+ 0.1500 21965.75p 0.0375 22013.25p 0.0375 22028.25p 0.1500 22075.75p 0.1500 22090.75p -0.1500
+ 22263.25p -0.1500 22278.25p 0.1500 22388.25p 0.1500 22403.25p 0.0375 22450.75p 0.0375 22465.75p
+ -0.1500 22513.25p -0.1500 22528.25p 0.1500 22638.25p 0.1500 22653.25p -0.1500 22700.75p -0.1500
+ 22715.75p 0.1500 22825.75p 0.1500 22840.75p -0.0375 22950.75p -0.0375 22965.75p 0.1500 23013.25p
+ 0.1500 23028.25p -0.1500 23138.25p -0.1500 23153.25p 0.1500 23200.75p 0.1500 23215.75p -0.1500
+ 23263.25p -0.1500 23278.25p 0.1500 23325.75p 0.1500 23340.75p -0.0375 23388.25p -0.0375
+ 23403.25p -0.1500 23450.75p -0.1500 23465.75p 0.1500 23513.25p 0.1500 23528.25p -0.0375
+ 23638.25p -0.0375 23653.25p -0.1500 23763.25p -0.1500 23778.25p 0.1500 23825.75p 0.1500
+ 23840.75p -0.1500 23888.25p -0.1500 23903.25p -0.0375 23950.75p -0.0375 23965.75p 0.0375
+ 24013.25p 0.0375 24028.25p 0.1500 24138.25p 0.1500 24153.25p -0.1500 24263.25p -0.1500 24278.25p
+ 0.1500 24325.75p 0.1500 24340.75p -0.1500 24388.25p -0.1500 24403.25p 0.1500 24513.25p 0.1500
+ 24528.25p -0.1500 24575.75p -0.1500 24590.75p 0.1500 24638.25p 0.1500 24653.25p -0.1500
+ 24825.75p -0.1500 24840.75p 0.1500 24888.25p 0.1500 24903.25p -0.0375 25013.25p -0.0375
+ 25028.25p -0.1500 25075.75p -0.1500 25090.75p 0.1500 25138.25p 0.1500 25153.25p 0.0375 25200.75p
+ 0.0375 25215.75p -0.1500 25325.75p -0.1500 25340.75p 0.1500 25388.25p 0.1500 25403.25p 0.0375
+ 25450.75p 0.0375 25465.75p -0.0375 25513.25p -0.0375 25528.25p 0.1500 25575.75p 0.1500 25590.75p
+ -0.1500 25638.25p -0.1500 25653.25p 0.0375 25700.75p 0.0375 25715.75p -0.0375 25763.25p -0.0375
+ 25778.25p 0.1500 25825.75p 0.1500 25840.75p -0.1500 25888.25p -0.1500 25903.25p -0.0375
+ 26263.25p -0.0375 26278.25p 0.0375 26325.75p 0.0375 26340.75p 0.1500 26450.75p 0.1500 26465.75p
+ 0.0375 26638.25p 0.0375 26653.25p -0.1500 26700.75p -0.1500 26715.75p 0.1500 26763.25p 0.1500
+ 26778.25p 0.0375 26888.25p 0.0375 26903.25p 0.1500 27013.25p 0.1500 27028.25p -0.1500 27075.75p
+ -0.1500 27090.75p -0.0375 27138.25p -0.0375 27153.25p 0.0375 27263.25p 0.0375 27278.25p 0.1500
+ 27388.25p 0.1500 27403.25p -0.0375 27450.75p -0.0375 27465.75p 0.1500 27513.25p 0.1500 27528.25p
+ -0.1500 27575.75p -0.1500 27590.75p 0.1500 27700.75p 0.1500 27715.75p 0.0375 27763.25p 0.0375
+ 27778.25p -0.1500 28013.25p -0.1500 28028.25p 0.1500 28138.25p 0.1500 28153.25p -0.1500
+ 28200.75p -0.1500 28215.75p 0.1500 28325.75p 0.1500 28340.75p 0.0375 28388.25p 0.0375 28403.25p
+ -0.0375 28450.75p -0.0375 28465.75p 0.0375 28513.25p 0.0375 28528.25p -0.1500 28638.25p -0.1500
+ 28653.25p 0.1500 28763.25p 0.1500 28778.25p -0.1500 28950.75p -0.1500 28965.75p 0.1500 29013.25p
+ 0.1500 29028.25p -0.1500 29075.75p -0.1500 29090.75p 0.1500 29138.25p 0.1500 29153.25p -0.0375
+ 29200.75p -0.0375 29215.75p 0.1500 29325.75p 0.1500 29340.75p -0.1500 29638.25p -0.1500
+ 29653.25p 0.0375 29700.75p 0.0375 29715.75p -0.1500 29763.25p -0.1500 29778.25p 0.1500 29825.75p
+ 0.1500 29840.75p 0.0375 29950.75p 0.0375 29965.75p 0.1500 30013.25p 0.1500 30028.25p -0.1500
+ 30200.75p -0.1500 30215.75p 0.0375 30388.25p 0.0375 30403.25p -0.1500 30450.75p -0.1500
+ 30465.75p 0.1500 30575.75p 0.1500 30590.75p -0.1500 30638.25p -0.1500 30653.25p 0.1500 30763.25p
+ 0.1500 30778.25p -0.1500 30888.25p -0.1500 30903.25p 0.1500 30950.75p 0.1500 30965.75p -0.0375
+ 31013.25p -0.0375 31028.25p -0.1500 31075.75p -0.1500 31090.75p 0.1500 31138.25p 0.1500
+ 31153.25p -0.1500 31200.75p -0.1500 31215.75p 0.1500 31263.25p 0.1500 31278.25p -0.1500
+ 31388.25p -0.1500 31403.25p 0.1500 31450.75p 0.1500 31465.75p -0.1500 31638.25p -0.1500
+ 31653.25p -0.0375 31700.75p -0.0375 31715.75p 0.1500 31763.25p 0.1500 31778.25p -0.1500
+ 31825.75p -0.1500 31840.75p -0.0375 31888.25p -0.0375 31903.25p 0.1500 32013.25p 0.1500
+ 32028.25p 0.0375)
rdata_p data_source_p in_p 50
rdata_n data_source_n in_n 50

* threshold code 36
vcode0 threshold0 0 0
vcode1 threshold1 0 0
vcode2 threshold2 0 pwl(0 0 1n {vdd})
vcode3 threshold3 0 0
vcode4 threshold4 0 0
vcode5 threshold5 0 pwl(0 0 1n {vdd})

* slicer bank, and 40 um to the tree
xslicer in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n
+ threshold0 threshold1 threshold2 threshold3 threshold4 threshold5 vcc vdd 0 bias_tail
+ slicer_bank
cwire_even_p even_p 0 8f
cwire_even_n even_n 0 8f
cwire_odd_p odd_p 0 8f
cwire_odd_n odd_n 0 8f
cwire_error_p error_p 0 8f
cwire_error_n error_n 0 8f

* tree
xtree even_p even_n odd_p odd_n error_p error_n clk_p clk_n reset s0_p s0_n s1_p s1_n s2_p s2_n
+ s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n s8_p s8_n s9_p s9_n s10_p s10_n s11_p s11_n
+ s12_p s12_n s13_p s13_n s14_p s14_n s15_p s15_n e_p e_n c1_p c1_n vcc_tree vdd_tree 0 bias_tail
+ demux_tree

* converters, 30 um from the tree, each loaded by 40 um and a TSPC flop's d pin
cwire_s0_p s0_p 0 6f
cwire_s0_n s0_n 0 6f
xconvert_s0 s0_p s0_n d0 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d0 d0 0 8f
cpin_d0 d0 0 4f
cwire_s1_p s1_p 0 6f
cwire_s1_n s1_n 0 6f
xconvert_s1 s1_p s1_n d1 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d1 d1 0 8f
cpin_d1 d1 0 4f
cwire_s2_p s2_p 0 6f
cwire_s2_n s2_n 0 6f
xconvert_s2 s2_p s2_n d2 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d2 d2 0 8f
cpin_d2 d2 0 4f
cwire_s3_p s3_p 0 6f
cwire_s3_n s3_n 0 6f
xconvert_s3 s3_p s3_n d3 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d3 d3 0 8f
cpin_d3 d3 0 4f
cwire_s4_p s4_p 0 6f
cwire_s4_n s4_n 0 6f
xconvert_s4 s4_p s4_n d4 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d4 d4 0 8f
cpin_d4 d4 0 4f
cwire_s5_p s5_p 0 6f
cwire_s5_n s5_n 0 6f
xconvert_s5 s5_p s5_n d5 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d5 d5 0 8f
cpin_d5 d5 0 4f
cwire_s6_p s6_p 0 6f
cwire_s6_n s6_n 0 6f
xconvert_s6 s6_p s6_n d6 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d6 d6 0 8f
cpin_d6 d6 0 4f
cwire_s7_p s7_p 0 6f
cwire_s7_n s7_n 0 6f
xconvert_s7 s7_p s7_n d7 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d7 d7 0 8f
cpin_d7 d7 0 4f
cwire_s8_p s8_p 0 6f
cwire_s8_n s8_n 0 6f
xconvert_s8 s8_p s8_n d8 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d8 d8 0 8f
cpin_d8 d8 0 4f
cwire_s9_p s9_p 0 6f
cwire_s9_n s9_n 0 6f
xconvert_s9 s9_p s9_n d9 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d9 d9 0 8f
cpin_d9 d9 0 4f
cwire_s10_p s10_p 0 6f
cwire_s10_n s10_n 0 6f
xconvert_s10 s10_p s10_n d10 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d10 d10 0 8f
cpin_d10 d10 0 4f
cwire_s11_p s11_p 0 6f
cwire_s11_n s11_n 0 6f
xconvert_s11 s11_p s11_n d11 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d11 d11 0 8f
cpin_d11 d11 0 4f
cwire_s12_p s12_p 0 6f
cwire_s12_n s12_n 0 6f
xconvert_s12 s12_p s12_n d12 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d12 d12 0 8f
cpin_d12 d12 0 4f
cwire_s13_p s13_p 0 6f
cwire_s13_n s13_n 0 6f
xconvert_s13 s13_p s13_n d13 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d13 d13 0 8f
cpin_d13 d13 0 4f
cwire_s14_p s14_p 0 6f
cwire_s14_n s14_n 0 6f
xconvert_s14 s14_p s14_n d14 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d14 d14 0 8f
cpin_d14 d14 0 4f
cwire_s15_p s15_p 0 6f
cwire_s15_n s15_n 0 6f
xconvert_s15 s15_p s15_n d15 vcc vdd 0 bias_cmos cml_to_cmos
cwire_d15 d15 0 8f
cpin_d15 d15 0 4f
cwire_e_p e_p 0 6f
cwire_e_n e_n 0 6f
xconvert_e e_p e_n derr vcc vdd 0 bias_cmos cml_to_cmos
cwire_derr derr 0 8f
cpin_derr derr 0 4f

* 1 GHz CMOS clock
cwire_c1_p c1_p 0 6f
cwire_c1_n c1_n 0 6f
xconvert_clock c1_p c1_n clk1_cmos vcc vdd 0 bias_cmos cml_to_cmos
cwire_clk1_cmos clk1_cmos 0 5f
xdriver clk1_cmos clk1 vdd 0 clock_driver
* the slice's clock pins, wire and logic input
cclock1 clk1 0 {69*clock_pin_cap+clock_wire_cap+logic_clock_cap}

.save v(clk_p) v(clk_n) v(xtree.q1_p) v(xtree.q1_n) v(xtree.q2_p) v(xtree.q2_n) v(c1_p) v(c1_n)
+ v(even_p) v(even_n) v(odd_p) v(odd_n) v(xtree.r1_even_a_p) v(xtree.r1_even_a_n)
+ v(xtree.r1_even_b_p) v(xtree.r1_even_b_n) v(xtree.r1_odd_a_p) v(xtree.r1_odd_a_n)
+ v(xtree.r1_odd_b_p) v(xtree.r1_odd_b_n) v(xtree.r2_even_aa_p) v(xtree.r2_even_aa_n)
+ v(xtree.r2_even_ab_p) v(xtree.r2_even_ab_n) v(xtree.r2_even_ba_p) v(xtree.r2_even_ba_n)
+ v(xtree.r2_even_bb_p) v(xtree.r2_even_bb_n) v(xtree.r2_odd_aa_p) v(xtree.r2_odd_aa_n)
+ v(xtree.r2_odd_ab_p) v(xtree.r2_odd_ab_n) v(xtree.r2_odd_ba_p) v(xtree.r2_odd_ba_n)
+ v(xtree.r2_odd_bb_p) v(xtree.r2_odd_bb_n) v(s0_p) v(s0_n) v(s1_p) v(s1_n) v(s2_p) v(s2_n)
+ v(s3_p) v(s3_n) v(s4_p) v(s4_n) v(s5_p) v(s5_n) v(s6_p) v(s6_n) v(s7_p) v(s7_n) v(s8_p) v(s8_n)
+ v(s9_p) v(s9_n) v(s10_p) v(s10_n) v(s11_p) v(s11_n) v(s12_p) v(s12_n) v(s13_p) v(s13_n) v(s14_p)
+ v(s14_n) v(s15_p) v(s15_n) v(e_p) v(e_n) v(clk1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(derr) v(vdd) v(vcc_tree) v(vdd_tree)
+ v(bias_tail) v(bias_cmos) i(vvcc_tree) i(vvdd_tree)

* KLU takes a quarter off the CPU time. With no operating point to find, the HBT
* operating-point trouble that KLU has elsewhere does not arise. A 5 ps step limit
* gave the figures of a 2 ps one within 0.002 of a bit.
* The first clock edges at slow can stop the run with "timestep too small"
* (doc/design_notes/demux-extracted-slicer-timestep.rst). A 1 Gohm leak on every node
* (2.6 nA at most) moves no figure and let more clock starts run through.
.option klu rshunt=1e9

.control
set wr_vecnames
set wr_singlescale
option numdgt=6
tran 1p 32n 0 5p uic

* tree power over the compared part
meas tran vcc_current avg i(vvcc_tree) from=22.5n to=32n
meas tran vdd_current avg i(vvdd_tree) from=22.5n to=32n
meas tran vcc_level avg v(vcc_tree) from=22.5n to=32n
meas tran vdd_level avg v(vdd_tree) from=22.5n to=32n
let power_mw = -1000 * (vcc_current * vcc_level + vdd_current * vdd_level)
echo "power_mw = $&power_mw"

* waveforms for the checker, CMOS nets less vdd/2
let clock8 = v(clk_p) - v(clk_n)
let clock4 = v(xtree.q1_p) - v(xtree.q1_n)
let clock2 = v(xtree.q2_p) - v(xtree.q2_n)
let clock1 = v(c1_n) - v(c1_p)
let in1_even = v(even_p) - v(even_n)
let in1_odd = v(odd_p) - v(odd_n)
let in2_even_a = v(xtree.r1_even_a_p) - v(xtree.r1_even_a_n)
let in2_even_b = v(xtree.r1_even_b_p) - v(xtree.r1_even_b_n)
let in2_odd_a = v(xtree.r1_odd_a_p) - v(xtree.r1_odd_a_n)
let in2_odd_b = v(xtree.r1_odd_b_p) - v(xtree.r1_odd_b_n)
let in3_even_aa = v(xtree.r2_even_aa_p) - v(xtree.r2_even_aa_n)
let in3_even_ab = v(xtree.r2_even_ab_p) - v(xtree.r2_even_ab_n)
let in3_even_ba = v(xtree.r2_even_ba_p) - v(xtree.r2_even_ba_n)
let in3_even_bb = v(xtree.r2_even_bb_p) - v(xtree.r2_even_bb_n)
let in3_odd_aa = v(xtree.r2_odd_aa_p) - v(xtree.r2_odd_aa_n)
let in3_odd_ab = v(xtree.r2_odd_ab_p) - v(xtree.r2_odd_ab_n)
let in3_odd_ba = v(xtree.r2_odd_ba_p) - v(xtree.r2_odd_ba_n)
let in3_odd_bb = v(xtree.r2_odd_bb_p) - v(xtree.r2_odd_bb_n)
let s0 = v(s0_p) - v(s0_n)
let s1 = v(s1_p) - v(s1_n)
let s2 = v(s2_p) - v(s2_n)
let s3 = v(s3_p) - v(s3_n)
let s4 = v(s4_p) - v(s4_n)
let s5 = v(s5_p) - v(s5_n)
let s6 = v(s6_p) - v(s6_n)
let s7 = v(s7_p) - v(s7_n)
let s8 = v(s8_p) - v(s8_n)
let s9 = v(s9_p) - v(s9_n)
let s10 = v(s10_p) - v(s10_n)
let s11 = v(s11_p) - v(s11_n)
let s12 = v(s12_p) - v(s12_n)
let s13 = v(s13_p) - v(s13_n)
let s14 = v(s14_p) - v(s14_n)
let s15 = v(s15_p) - v(s15_n)
let e_stream = v(e_p) - v(e_n)
let c1 = v(c1_p) - v(c1_n)
let cmos_clk1 = v(clk1) - v(vdd) / 2
let cmos_d0 = v(d0) - v(vdd) / 2
let cmos_d1 = v(d1) - v(vdd) / 2
let cmos_d2 = v(d2) - v(vdd) / 2
let cmos_d3 = v(d3) - v(vdd) / 2
let cmos_d4 = v(d4) - v(vdd) / 2
let cmos_d5 = v(d5) - v(vdd) / 2
let cmos_d6 = v(d6) - v(vdd) / 2
let cmos_d7 = v(d7) - v(vdd) / 2
let cmos_d8 = v(d8) - v(vdd) / 2
let cmos_d9 = v(d9) - v(vdd) / 2
let cmos_d10 = v(d10) - v(vdd) / 2
let cmos_d11 = v(d11) - v(vdd) / 2
let cmos_d12 = v(d12) - v(vdd) / 2
let cmos_d13 = v(d13) - v(vdd) / 2
let cmos_d14 = v(d14) - v(vdd) / 2
let cmos_d15 = v(d15) - v(vdd) / 2
let cmos_derr = v(derr) - v(vdd) / 2
let line_tail = v(bias_tail)
let line_cmos = v(bias_cmos)
wrdata demux_waves.txt clock8 clock4 clock2 clock1 in1_even in1_odd in2_even_a in2_even_b
+ in2_odd_a in2_odd_b in3_even_aa in3_even_ab in3_even_ba in3_even_bb in3_odd_aa in3_odd_ab
+ in3_odd_ba in3_odd_bb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 e_stream c1
+ cmos_clk1 cmos_d0 cmos_d1 cmos_d2 cmos_d3 cmos_d4 cmos_d5 cmos_d6 cmos_d7 cmos_d8 cmos_d9
+ cmos_d10 cmos_d11 cmos_d12 cmos_d13 cmos_d14 cmos_d15 cmos_derr line_tail line_cmos

* stream bits, error stream, timing margins and the bias lines' settling
shell python3 $ROOT/tools/demux/demux_check.py demux_waves.txt --bit-zero 1.8364e-08 --compare-from 2.2500e-08
.endc

.end
