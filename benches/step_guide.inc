* A step guide for the converter benches that start with the supply ramp.
* STEP GUIDE, NO PART OF THE CIRCUIT: 0 V into 1 MOhm with a breakpoint every 5 ns to 2.5 us,
* so the steps stay at 5 ns or less through the supply ramp. With the 20 ns limit there, mismatch
* sample 6 at -40 C stopped at 0.46 us with VDD near 0.76 V ("timestep too small", trouble at
* node vref); it runs through with the guide. Steps of 5 ns all through read the same products
* to 0.8 ppm at tt.
VSTEP guide 0 pwl(0n 0 5n 0 10n 0 15n 0 20n 0 25n 0 30n 0 35n 0 40n 0 45n 0 50n 0 55n 0 60n 0
+ 65n 0 70n 0 75n 0 80n 0 85n 0 90n 0 95n 0 100n 0 105n 0 110n 0 115n 0 120n 0 125n 0 130n 0
+ 135n 0 140n 0 145n 0 150n 0 155n 0 160n 0 165n 0 170n 0 175n 0 180n 0 185n 0 190n 0 195n 0
+ 200n 0 205n 0 210n 0 215n 0 220n 0 225n 0 230n 0 235n 0 240n 0 245n 0 250n 0 255n 0 260n 0
+ 265n 0 270n 0 275n 0 280n 0 285n 0 290n 0 295n 0 300n 0 305n 0 310n 0 315n 0 320n 0 325n 0
+ 330n 0 335n 0 340n 0 345n 0 350n 0 355n 0 360n 0 365n 0 370n 0 375n 0 380n 0 385n 0 390n 0
+ 395n 0 400n 0 405n 0 410n 0 415n 0 420n 0 425n 0 430n 0 435n 0 440n 0 445n 0 450n 0 455n 0
+ 460n 0 465n 0 470n 0 475n 0 480n 0 485n 0 490n 0 495n 0 500n 0 505n 0 510n 0 515n 0 520n 0
+ 525n 0 530n 0 535n 0 540n 0 545n 0 550n 0 555n 0 560n 0 565n 0 570n 0 575n 0 580n 0 585n 0
+ 590n 0 595n 0 600n 0 605n 0 610n 0 615n 0 620n 0 625n 0 630n 0 635n 0 640n 0 645n 0 650n 0
+ 655n 0 660n 0 665n 0 670n 0 675n 0 680n 0 685n 0 690n 0 695n 0 700n 0 705n 0 710n 0 715n 0
+ 720n 0 725n 0 730n 0 735n 0 740n 0 745n 0 750n 0 755n 0 760n 0 765n 0 770n 0 775n 0 780n 0
+ 785n 0 790n 0 795n 0 800n 0 805n 0 810n 0 815n 0 820n 0 825n 0 830n 0 835n 0 840n 0 845n 0
+ 850n 0 855n 0 860n 0 865n 0 870n 0 875n 0 880n 0 885n 0 890n 0 895n 0 900n 0 905n 0 910n 0
+ 915n 0 920n 0 925n 0 930n 0 935n 0 940n 0 945n 0 950n 0 955n 0 960n 0 965n 0 970n 0 975n 0
+ 980n 0 985n 0 990n 0 995n 0 1000n 0 1005n 0 1010n 0 1015n 0 1020n 0 1025n 0 1030n 0 1035n 0
+ 1040n 0 1045n 0 1050n 0 1055n 0 1060n 0 1065n 0 1070n 0 1075n 0 1080n 0 1085n 0 1090n 0
+ 1095n 0 1100n 0 1105n 0 1110n 0 1115n 0 1120n 0 1125n 0 1130n 0 1135n 0 1140n 0 1145n 0
+ 1150n 0 1155n 0 1160n 0 1165n 0 1170n 0 1175n 0 1180n 0 1185n 0 1190n 0 1195n 0 1200n 0
+ 1205n 0 1210n 0 1215n 0 1220n 0 1225n 0 1230n 0 1235n 0 1240n 0 1245n 0 1250n 0 1255n 0
+ 1260n 0 1265n 0 1270n 0 1275n 0 1280n 0 1285n 0 1290n 0 1295n 0 1300n 0 1305n 0 1310n 0
+ 1315n 0 1320n 0 1325n 0 1330n 0 1335n 0 1340n 0 1345n 0 1350n 0 1355n 0 1360n 0 1365n 0
+ 1370n 0 1375n 0 1380n 0 1385n 0 1390n 0 1395n 0 1400n 0 1405n 0 1410n 0 1415n 0 1420n 0
+ 1425n 0 1430n 0 1435n 0 1440n 0 1445n 0 1450n 0 1455n 0 1460n 0 1465n 0 1470n 0 1475n 0
+ 1480n 0 1485n 0 1490n 0 1495n 0 1500n 0 1505n 0 1510n 0 1515n 0 1520n 0 1525n 0 1530n 0
+ 1535n 0 1540n 0 1545n 0 1550n 0 1555n 0 1560n 0 1565n 0 1570n 0 1575n 0 1580n 0 1585n 0
+ 1590n 0 1595n 0 1600n 0 1605n 0 1610n 0 1615n 0 1620n 0 1625n 0 1630n 0 1635n 0 1640n 0
+ 1645n 0 1650n 0 1655n 0 1660n 0 1665n 0 1670n 0 1675n 0 1680n 0 1685n 0 1690n 0 1695n 0
+ 1700n 0 1705n 0 1710n 0 1715n 0 1720n 0 1725n 0 1730n 0 1735n 0 1740n 0 1745n 0 1750n 0
+ 1755n 0 1760n 0 1765n 0 1770n 0 1775n 0 1780n 0 1785n 0 1790n 0 1795n 0 1800n 0 1805n 0
+ 1810n 0 1815n 0 1820n 0 1825n 0 1830n 0 1835n 0 1840n 0 1845n 0 1850n 0 1855n 0 1860n 0
+ 1865n 0 1870n 0 1875n 0 1880n 0 1885n 0 1890n 0 1895n 0 1900n 0 1905n 0 1910n 0 1915n 0
+ 1920n 0 1925n 0 1930n 0 1935n 0 1940n 0 1945n 0 1950n 0 1955n 0 1960n 0 1965n 0 1970n 0
+ 1975n 0 1980n 0 1985n 0 1990n 0 1995n 0 2000n 0 2005n 0 2010n 0 2015n 0 2020n 0 2025n 0
+ 2030n 0 2035n 0 2040n 0 2045n 0 2050n 0 2055n 0 2060n 0 2065n 0 2070n 0 2075n 0 2080n 0
+ 2085n 0 2090n 0 2095n 0 2100n 0 2105n 0 2110n 0 2115n 0 2120n 0 2125n 0 2130n 0 2135n 0
+ 2140n 0 2145n 0 2150n 0 2155n 0 2160n 0 2165n 0 2170n 0 2175n 0 2180n 0 2185n 0 2190n 0
+ 2195n 0 2200n 0 2205n 0 2210n 0 2215n 0 2220n 0 2225n 0 2230n 0 2235n 0 2240n 0 2245n 0
+ 2250n 0 2255n 0 2260n 0 2265n 0 2270n 0 2275n 0 2280n 0 2285n 0 2290n 0 2295n 0 2300n 0
+ 2305n 0 2310n 0 2315n 0 2320n 0 2325n 0 2330n 0 2335n 0 2340n 0 2345n 0 2350n 0 2355n 0
+ 2360n 0 2365n 0 2370n 0 2375n 0 2380n 0 2385n 0 2390n 0 2395n 0 2400n 0 2405n 0 2410n 0
+ 2415n 0 2420n 0 2425n 0 2430n 0 2435n 0 2440n 0 2445n 0 2450n 0 2455n 0 2460n 0 2465n 0
+ 2470n 0 2475n 0 2480n 0 2485n 0 2490n 0 2495n 0 2500n 0)
RSTEP guide 0 1meg
