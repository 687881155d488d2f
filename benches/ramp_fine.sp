* Typed out by benches/ramp_fine.py; do not edit.
* 10 US SUPPLY RAMP WITH A BREAKPOINT EVERY 20 NS TO 12 US
VDD vdd 0 PWL(0 0 20n {vdd*0.002} 40n {vdd*0.004} 60n {vdd*0.006} 80n {vdd*0.008} 100n {vdd*0.01}
+ 120n {vdd*0.012} 140n {vdd*0.014} 160n {vdd*0.016} 180n {vdd*0.018} 200n {vdd*0.02} 220n {vdd*0.022}
+ 240n {vdd*0.024} 260n {vdd*0.026} 280n {vdd*0.028} 300n {vdd*0.03} 320n {vdd*0.032} 340n {vdd*0.034}
+ 360n {vdd*0.036} 380n {vdd*0.038} 400n {vdd*0.04} 420n {vdd*0.042} 440n {vdd*0.044} 460n {vdd*0.046}
+ 480n {vdd*0.048} 500n {vdd*0.05} 520n {vdd*0.052} 540n {vdd*0.054} 560n {vdd*0.056} 580n {vdd*0.058}
+ 600n {vdd*0.06} 620n {vdd*0.062} 640n {vdd*0.064} 660n {vdd*0.066} 680n {vdd*0.068} 700n {vdd*0.07}
+ 720n {vdd*0.072} 740n {vdd*0.074} 760n {vdd*0.076} 780n {vdd*0.078} 800n {vdd*0.08} 820n {vdd*0.082}
+ 840n {vdd*0.084} 860n {vdd*0.086} 880n {vdd*0.088} 900n {vdd*0.09} 920n {vdd*0.092} 940n {vdd*0.094}
+ 960n {vdd*0.096} 980n {vdd*0.098} 1000n {vdd*0.1} 1020n {vdd*0.102} 1040n {vdd*0.104} 1060n {vdd*0.106}
+ 1080n {vdd*0.108} 1100n {vdd*0.11} 1120n {vdd*0.112} 1140n {vdd*0.114} 1160n {vdd*0.116} 1180n {vdd*0.118}
+ 1200n {vdd*0.12} 1220n {vdd*0.122} 1240n {vdd*0.124} 1260n {vdd*0.126} 1280n {vdd*0.128} 1300n {vdd*0.13}
+ 1320n {vdd*0.132} 1340n {vdd*0.134} 1360n {vdd*0.136} 1380n {vdd*0.138} 1400n {vdd*0.14} 1420n {vdd*0.142}
+ 1440n {vdd*0.144} 1460n {vdd*0.146} 1480n {vdd*0.148} 1500n {vdd*0.15} 1520n {vdd*0.152} 1540n {vdd*0.154}
+ 1560n {vdd*0.156} 1580n {vdd*0.158} 1600n {vdd*0.16} 1620n {vdd*0.162} 1640n {vdd*0.164} 1660n {vdd*0.166}
+ 1680n {vdd*0.168} 1700n {vdd*0.17} 1720n {vdd*0.172} 1740n {vdd*0.174} 1760n {vdd*0.176} 1780n {vdd*0.178}
+ 1800n {vdd*0.18} 1820n {vdd*0.182} 1840n {vdd*0.184} 1860n {vdd*0.186} 1880n {vdd*0.188} 1900n {vdd*0.19}
+ 1920n {vdd*0.192} 1940n {vdd*0.194} 1960n {vdd*0.196} 1980n {vdd*0.198} 2000n {vdd*0.2} 2020n {vdd*0.202}
+ 2040n {vdd*0.204} 2060n {vdd*0.206} 2080n {vdd*0.208} 2100n {vdd*0.21} 2120n {vdd*0.212} 2140n {vdd*0.214}
+ 2160n {vdd*0.216} 2180n {vdd*0.218} 2200n {vdd*0.22} 2220n {vdd*0.222} 2240n {vdd*0.224} 2260n {vdd*0.226}
+ 2280n {vdd*0.228} 2300n {vdd*0.23} 2320n {vdd*0.232} 2340n {vdd*0.234} 2360n {vdd*0.236} 2380n {vdd*0.238}
+ 2400n {vdd*0.24} 2420n {vdd*0.242} 2440n {vdd*0.244} 2460n {vdd*0.246} 2480n {vdd*0.248} 2500n {vdd*0.25}
+ 2520n {vdd*0.252} 2540n {vdd*0.254} 2560n {vdd*0.256} 2580n {vdd*0.258} 2600n {vdd*0.26} 2620n {vdd*0.262}
+ 2640n {vdd*0.264} 2660n {vdd*0.266} 2680n {vdd*0.268} 2700n {vdd*0.27} 2720n {vdd*0.272} 2740n {vdd*0.274}
+ 2760n {vdd*0.276} 2780n {vdd*0.278} 2800n {vdd*0.28} 2820n {vdd*0.282} 2840n {vdd*0.284} 2860n {vdd*0.286}
+ 2880n {vdd*0.288} 2900n {vdd*0.29} 2920n {vdd*0.292} 2940n {vdd*0.294} 2960n {vdd*0.296} 2980n {vdd*0.298}
+ 3000n {vdd*0.3} 3020n {vdd*0.302} 3040n {vdd*0.304} 3060n {vdd*0.306} 3080n {vdd*0.308} 3100n {vdd*0.31}
+ 3120n {vdd*0.312} 3140n {vdd*0.314} 3160n {vdd*0.316} 3180n {vdd*0.318} 3200n {vdd*0.32} 3220n {vdd*0.322}
+ 3240n {vdd*0.324} 3260n {vdd*0.326} 3280n {vdd*0.328} 3300n {vdd*0.33} 3320n {vdd*0.332} 3340n {vdd*0.334}
+ 3360n {vdd*0.336} 3380n {vdd*0.338} 3400n {vdd*0.34} 3420n {vdd*0.342} 3440n {vdd*0.344} 3460n {vdd*0.346}
+ 3480n {vdd*0.348} 3500n {vdd*0.35} 3520n {vdd*0.352} 3540n {vdd*0.354} 3560n {vdd*0.356} 3580n {vdd*0.358}
+ 3600n {vdd*0.36} 3620n {vdd*0.362} 3640n {vdd*0.364} 3660n {vdd*0.366} 3680n {vdd*0.368} 3700n {vdd*0.37}
+ 3720n {vdd*0.372} 3740n {vdd*0.374} 3760n {vdd*0.376} 3780n {vdd*0.378} 3800n {vdd*0.38} 3820n {vdd*0.382}
+ 3840n {vdd*0.384} 3860n {vdd*0.386} 3880n {vdd*0.388} 3900n {vdd*0.39} 3920n {vdd*0.392} 3940n {vdd*0.394}
+ 3960n {vdd*0.396} 3980n {vdd*0.398} 4000n {vdd*0.4} 4020n {vdd*0.402} 4040n {vdd*0.404} 4060n {vdd*0.406}
+ 4080n {vdd*0.408} 4100n {vdd*0.41} 4120n {vdd*0.412} 4140n {vdd*0.414} 4160n {vdd*0.416} 4180n {vdd*0.418}
+ 4200n {vdd*0.42} 4220n {vdd*0.422} 4240n {vdd*0.424} 4260n {vdd*0.426} 4280n {vdd*0.428} 4300n {vdd*0.43}
+ 4320n {vdd*0.432} 4340n {vdd*0.434} 4360n {vdd*0.436} 4380n {vdd*0.438} 4400n {vdd*0.44} 4420n {vdd*0.442}
+ 4440n {vdd*0.444} 4460n {vdd*0.446} 4480n {vdd*0.448} 4500n {vdd*0.45} 4520n {vdd*0.452} 4540n {vdd*0.454}
+ 4560n {vdd*0.456} 4580n {vdd*0.458} 4600n {vdd*0.46} 4620n {vdd*0.462} 4640n {vdd*0.464} 4660n {vdd*0.466}
+ 4680n {vdd*0.468} 4700n {vdd*0.47} 4720n {vdd*0.472} 4740n {vdd*0.474} 4760n {vdd*0.476} 4780n {vdd*0.478}
+ 4800n {vdd*0.48} 4820n {vdd*0.482} 4840n {vdd*0.484} 4860n {vdd*0.486} 4880n {vdd*0.488} 4900n {vdd*0.49}
+ 4920n {vdd*0.492} 4940n {vdd*0.494} 4960n {vdd*0.496} 4980n {vdd*0.498} 5000n {vdd*0.5} 5020n {vdd*0.502}
+ 5040n {vdd*0.504} 5060n {vdd*0.506} 5080n {vdd*0.508} 5100n {vdd*0.51} 5120n {vdd*0.512} 5140n {vdd*0.514}
+ 5160n {vdd*0.516} 5180n {vdd*0.518} 5200n {vdd*0.52} 5220n {vdd*0.522} 5240n {vdd*0.524} 5260n {vdd*0.526}
+ 5280n {vdd*0.528} 5300n {vdd*0.53} 5320n {vdd*0.532} 5340n {vdd*0.534} 5360n {vdd*0.536} 5380n {vdd*0.538}
+ 5400n {vdd*0.54} 5420n {vdd*0.542} 5440n {vdd*0.544} 5460n {vdd*0.546} 5480n {vdd*0.548} 5500n {vdd*0.55}
+ 5520n {vdd*0.552} 5540n {vdd*0.554} 5560n {vdd*0.556} 5580n {vdd*0.558} 5600n {vdd*0.56} 5620n {vdd*0.562}
+ 5640n {vdd*0.564} 5660n {vdd*0.566} 5680n {vdd*0.568} 5700n {vdd*0.57} 5720n {vdd*0.572} 5740n {vdd*0.574}
+ 5760n {vdd*0.576} 5780n {vdd*0.578} 5800n {vdd*0.58} 5820n {vdd*0.582} 5840n {vdd*0.584} 5860n {vdd*0.586}
+ 5880n {vdd*0.588} 5900n {vdd*0.59} 5920n {vdd*0.592} 5940n {vdd*0.594} 5960n {vdd*0.596} 5980n {vdd*0.598}
+ 6000n {vdd*0.6} 6020n {vdd*0.602} 6040n {vdd*0.604} 6060n {vdd*0.606} 6080n {vdd*0.608} 6100n {vdd*0.61}
+ 6120n {vdd*0.612} 6140n {vdd*0.614} 6160n {vdd*0.616} 6180n {vdd*0.618} 6200n {vdd*0.62} 6220n {vdd*0.622}
+ 6240n {vdd*0.624} 6260n {vdd*0.626} 6280n {vdd*0.628} 6300n {vdd*0.63} 6320n {vdd*0.632} 6340n {vdd*0.634}
+ 6360n {vdd*0.636} 6380n {vdd*0.638} 6400n {vdd*0.64} 6420n {vdd*0.642} 6440n {vdd*0.644} 6460n {vdd*0.646}
+ 6480n {vdd*0.648} 6500n {vdd*0.65} 6520n {vdd*0.652} 6540n {vdd*0.654} 6560n {vdd*0.656} 6580n {vdd*0.658}
+ 6600n {vdd*0.66} 6620n {vdd*0.662} 6640n {vdd*0.664} 6660n {vdd*0.666} 6680n {vdd*0.668} 6700n {vdd*0.67}
+ 6720n {vdd*0.672} 6740n {vdd*0.674} 6760n {vdd*0.676} 6780n {vdd*0.678} 6800n {vdd*0.68} 6820n {vdd*0.682}
+ 6840n {vdd*0.684} 6860n {vdd*0.686} 6880n {vdd*0.688} 6900n {vdd*0.69} 6920n {vdd*0.692} 6940n {vdd*0.694}
+ 6960n {vdd*0.696} 6980n {vdd*0.698} 7000n {vdd*0.7} 7020n {vdd*0.702} 7040n {vdd*0.704} 7060n {vdd*0.706}
+ 7080n {vdd*0.708} 7100n {vdd*0.71} 7120n {vdd*0.712} 7140n {vdd*0.714} 7160n {vdd*0.716} 7180n {vdd*0.718}
+ 7200n {vdd*0.72} 7220n {vdd*0.722} 7240n {vdd*0.724} 7260n {vdd*0.726} 7280n {vdd*0.728} 7300n {vdd*0.73}
+ 7320n {vdd*0.732} 7340n {vdd*0.734} 7360n {vdd*0.736} 7380n {vdd*0.738} 7400n {vdd*0.74} 7420n {vdd*0.742}
+ 7440n {vdd*0.744} 7460n {vdd*0.746} 7480n {vdd*0.748} 7500n {vdd*0.75} 7520n {vdd*0.752} 7540n {vdd*0.754}
+ 7560n {vdd*0.756} 7580n {vdd*0.758} 7600n {vdd*0.76} 7620n {vdd*0.762} 7640n {vdd*0.764} 7660n {vdd*0.766}
+ 7680n {vdd*0.768} 7700n {vdd*0.77} 7720n {vdd*0.772} 7740n {vdd*0.774} 7760n {vdd*0.776} 7780n {vdd*0.778}
+ 7800n {vdd*0.78} 7820n {vdd*0.782} 7840n {vdd*0.784} 7860n {vdd*0.786} 7880n {vdd*0.788} 7900n {vdd*0.79}
+ 7920n {vdd*0.792} 7940n {vdd*0.794} 7960n {vdd*0.796} 7980n {vdd*0.798} 8000n {vdd*0.8} 8020n {vdd*0.802}
+ 8040n {vdd*0.804} 8060n {vdd*0.806} 8080n {vdd*0.808} 8100n {vdd*0.81} 8120n {vdd*0.812} 8140n {vdd*0.814}
+ 8160n {vdd*0.816} 8180n {vdd*0.818} 8200n {vdd*0.82} 8220n {vdd*0.822} 8240n {vdd*0.824} 8260n {vdd*0.826}
+ 8280n {vdd*0.828} 8300n {vdd*0.83} 8320n {vdd*0.832} 8340n {vdd*0.834} 8360n {vdd*0.836} 8380n {vdd*0.838}
+ 8400n {vdd*0.84} 8420n {vdd*0.842} 8440n {vdd*0.844} 8460n {vdd*0.846} 8480n {vdd*0.848} 8500n {vdd*0.85}
+ 8520n {vdd*0.852} 8540n {vdd*0.854} 8560n {vdd*0.856} 8580n {vdd*0.858} 8600n {vdd*0.86} 8620n {vdd*0.862}
+ 8640n {vdd*0.864} 8660n {vdd*0.866} 8680n {vdd*0.868} 8700n {vdd*0.87} 8720n {vdd*0.872} 8740n {vdd*0.874}
+ 8760n {vdd*0.876} 8780n {vdd*0.878} 8800n {vdd*0.88} 8820n {vdd*0.882} 8840n {vdd*0.884} 8860n {vdd*0.886}
+ 8880n {vdd*0.888} 8900n {vdd*0.89} 8920n {vdd*0.892} 8940n {vdd*0.894} 8960n {vdd*0.896} 8980n {vdd*0.898}
+ 9000n {vdd*0.9} 9020n {vdd*0.902} 9040n {vdd*0.904} 9060n {vdd*0.906} 9080n {vdd*0.908} 9100n {vdd*0.91}
+ 9120n {vdd*0.912} 9140n {vdd*0.914} 9160n {vdd*0.916} 9180n {vdd*0.918} 9200n {vdd*0.92} 9220n {vdd*0.922}
+ 9240n {vdd*0.924} 9260n {vdd*0.926} 9280n {vdd*0.928} 9300n {vdd*0.93} 9320n {vdd*0.932} 9340n {vdd*0.934}
+ 9360n {vdd*0.936} 9380n {vdd*0.938} 9400n {vdd*0.94} 9420n {vdd*0.942} 9440n {vdd*0.944} 9460n {vdd*0.946}
+ 9480n {vdd*0.948} 9500n {vdd*0.95} 9520n {vdd*0.952} 9540n {vdd*0.954} 9560n {vdd*0.956} 9580n {vdd*0.958}
+ 9600n {vdd*0.96} 9620n {vdd*0.962} 9640n {vdd*0.964} 9660n {vdd*0.966} 9680n {vdd*0.968} 9700n {vdd*0.97}
+ 9720n {vdd*0.972} 9740n {vdd*0.974} 9760n {vdd*0.976} 9780n {vdd*0.978} 9800n {vdd*0.98} 9820n {vdd*0.982}
+ 9840n {vdd*0.984} 9860n {vdd*0.986} 9880n {vdd*0.988} 9900n {vdd*0.99} 9920n {vdd*0.992} 9940n {vdd*0.994}
+ 9960n {vdd*0.996} 9980n {vdd*0.998} 10000n {vdd} 10020n {vdd} 10040n {vdd} 10060n {vdd}
+ 10080n {vdd} 10100n {vdd} 10120n {vdd} 10140n {vdd} 10160n {vdd} 10180n {vdd}
+ 10200n {vdd} 10220n {vdd} 10240n {vdd} 10260n {vdd} 10280n {vdd} 10300n {vdd}
+ 10320n {vdd} 10340n {vdd} 10360n {vdd} 10380n {vdd} 10400n {vdd} 10420n {vdd}
+ 10440n {vdd} 10460n {vdd} 10480n {vdd} 10500n {vdd} 10520n {vdd} 10540n {vdd}
+ 10560n {vdd} 10580n {vdd} 10600n {vdd} 10620n {vdd} 10640n {vdd} 10660n {vdd}
+ 10680n {vdd} 10700n {vdd} 10720n {vdd} 10740n {vdd} 10760n {vdd} 10780n {vdd}
+ 10800n {vdd} 10820n {vdd} 10840n {vdd} 10860n {vdd} 10880n {vdd} 10900n {vdd}
+ 10920n {vdd} 10940n {vdd} 10960n {vdd} 10980n {vdd} 11000n {vdd} 11020n {vdd}
+ 11040n {vdd} 11060n {vdd} 11080n {vdd} 11100n {vdd} 11120n {vdd} 11140n {vdd}
+ 11160n {vdd} 11180n {vdd} 11200n {vdd} 11220n {vdd} 11240n {vdd} 11260n {vdd}
+ 11280n {vdd} 11300n {vdd} 11320n {vdd} 11340n {vdd} 11360n {vdd} 11380n {vdd}
+ 11400n {vdd} 11420n {vdd} 11440n {vdd} 11460n {vdd} 11480n {vdd} 11500n {vdd}
+ 11520n {vdd} 11540n {vdd} 11560n {vdd} 11580n {vdd} 11600n {vdd} 11620n {vdd}
+ 11640n {vdd} 11660n {vdd} 11680n {vdd} 11700n {vdd} 11720n {vdd} 11740n {vdd}
+ 11760n {vdd} 11780n {vdd} 11800n {vdd} 11820n {vdd} 11840n {vdd} 11860n {vdd}
+ 11880n {vdd} 11900n {vdd} 11920n {vdd} 11940n {vdd} 11960n {vdd} 11980n {vdd}
+ 12000n {vdd})
