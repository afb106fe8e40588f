* Stimulus of the dice8x8 pattern, written by `python3 benches/pattern.py stimulus`
* 48 cycles of 5 ns: the checkerboard pass, the inverse pass, the distinct pass, each writing every row and then reading it
VRS0 RS0 0 PWL(
+ 0n 0 3.3n 0 3.35n {vdd} 4n {vdd} 4.05n 0 43.3n 0
+ 43.35n {vdd} 44n {vdd} 44.05n 0 83.3n 0 83.35n {vdd} 84n {vdd}
+ 84.05n 0 123.3n 0 123.35n {vdd} 124n {vdd} 124.05n 0 163.3n 0
+ 163.35n {vdd} 164n {vdd} 164.05n 0 203.3n 0 203.35n {vdd} 204n {vdd}
+ 204.05n 0
+ )
VRS1 RS1 0 PWL(
+ 0n 0 8.3n 0 8.35n {vdd} 9n {vdd} 9.05n 0 48.3n 0
+ 48.35n {vdd} 49n {vdd} 49.05n 0 88.3n 0 88.35n {vdd} 89n {vdd}
+ 89.05n 0 128.3n 0 128.35n {vdd} 129n {vdd} 129.05n 0 168.3n 0
+ 168.35n {vdd} 169n {vdd} 169.05n 0 208.3n 0 208.35n {vdd} 209n {vdd}
+ 209.05n 0
+ )
VRS2 RS2 0 PWL(
+ 0n 0 13.3n 0 13.35n {vdd} 14n {vdd} 14.05n 0 53.3n 0
+ 53.35n {vdd} 54n {vdd} 54.05n 0 93.3n 0 93.35n {vdd} 94n {vdd}
+ 94.05n 0 133.3n 0 133.35n {vdd} 134n {vdd} 134.05n 0 173.3n 0
+ 173.35n {vdd} 174n {vdd} 174.05n 0 213.3n 0 213.35n {vdd} 214n {vdd}
+ 214.05n 0
+ )
VRS3 RS3 0 PWL(
+ 0n 0 18.3n 0 18.35n {vdd} 19n {vdd} 19.05n 0 58.3n 0
+ 58.35n {vdd} 59n {vdd} 59.05n 0 98.3n 0 98.35n {vdd} 99n {vdd}
+ 99.05n 0 138.3n 0 138.35n {vdd} 139n {vdd} 139.05n 0 178.3n 0
+ 178.35n {vdd} 179n {vdd} 179.05n 0 218.3n 0 218.35n {vdd} 219n {vdd}
+ 219.05n 0
+ )
VRS4 RS4 0 PWL(
+ 0n 0 23.3n 0 23.35n {vdd} 24n {vdd} 24.05n 0 63.3n 0
+ 63.35n {vdd} 64n {vdd} 64.05n 0 103.3n 0 103.35n {vdd} 104n {vdd}
+ 104.05n 0 143.3n 0 143.35n {vdd} 144n {vdd} 144.05n 0 183.3n 0
+ 183.35n {vdd} 184n {vdd} 184.05n 0 223.3n 0 223.35n {vdd} 224n {vdd}
+ 224.05n 0
+ )
VRS5 RS5 0 PWL(
+ 0n 0 28.3n 0 28.35n {vdd} 29n {vdd} 29.05n 0 68.3n 0
+ 68.35n {vdd} 69n {vdd} 69.05n 0 108.3n 0 108.35n {vdd} 109n {vdd}
+ 109.05n 0 148.3n 0 148.35n {vdd} 149n {vdd} 149.05n 0 188.3n 0
+ 188.35n {vdd} 189n {vdd} 189.05n 0 228.3n 0 228.35n {vdd} 229n {vdd}
+ 229.05n 0
+ )
VRS6 RS6 0 PWL(
+ 0n 0 33.3n 0 33.35n {vdd} 34n {vdd} 34.05n 0 73.3n 0
+ 73.35n {vdd} 74n {vdd} 74.05n 0 113.3n 0 113.35n {vdd} 114n {vdd}
+ 114.05n 0 153.3n 0 153.35n {vdd} 154n {vdd} 154.05n 0 193.3n 0
+ 193.35n {vdd} 194n {vdd} 194.05n 0 233.3n 0 233.35n {vdd} 234n {vdd}
+ 234.05n 0
+ )
VRS7 RS7 0 PWL(
+ 0n 0 38.3n 0 38.35n {vdd} 39n {vdd} 39.05n 0 78.3n 0
+ 78.35n {vdd} 79n {vdd} 79.05n 0 118.3n 0 118.35n {vdd} 119n {vdd}
+ 119.05n 0 158.3n 0 158.35n {vdd} 159n {vdd} 159.05n 0 198.3n 0
+ 198.35n {vdd} 199n {vdd} 199.05n 0 238.3n 0 238.35n {vdd} 239n {vdd}
+ 239.05n 0
+ )
VPRE_N PRE_N 0 PWL(
+ 0n 0 3.2n 0 3.25n {vdd} 5n {vdd} 5.05n 0 8.2n 0
+ 8.25n {vdd} 10n {vdd} 10.05n 0 13.2n 0 13.25n {vdd} 15n {vdd}
+ 15.05n 0 18.2n 0 18.25n {vdd} 20n {vdd} 20.05n 0 23.2n 0
+ 23.25n {vdd} 25n {vdd} 25.05n 0 28.2n 0 28.25n {vdd} 30n {vdd}
+ 30.05n 0 33.2n 0 33.25n {vdd} 35n {vdd} 35.05n 0 38.2n 0
+ 38.25n {vdd} 40n {vdd} 40.05n 0 43.2n 0 43.25n {vdd} 45n {vdd}
+ 45.05n 0 48.2n 0 48.25n {vdd} 50n {vdd} 50.05n 0 53.2n 0
+ 53.25n {vdd} 55n {vdd} 55.05n 0 58.2n 0 58.25n {vdd} 60n {vdd}
+ 60.05n 0 63.2n 0 63.25n {vdd} 65n {vdd} 65.05n 0 68.2n 0
+ 68.25n {vdd} 70n {vdd} 70.05n 0 73.2n 0 73.25n {vdd} 75n {vdd}
+ 75.05n 0 78.2n 0 78.25n {vdd} 80n {vdd} 80.05n 0 83.2n 0
+ 83.25n {vdd} 85n {vdd} 85.05n 0 88.2n 0 88.25n {vdd} 90n {vdd}
+ 90.05n 0 93.2n 0 93.25n {vdd} 95n {vdd} 95.05n 0 98.2n 0
+ 98.25n {vdd} 100n {vdd} 100.05n 0 103.2n 0 103.25n {vdd} 105n {vdd}
+ 105.05n 0 108.2n 0 108.25n {vdd} 110n {vdd} 110.05n 0 113.2n 0
+ 113.25n {vdd} 115n {vdd} 115.05n 0 118.2n 0 118.25n {vdd} 120n {vdd}
+ 120.05n 0 123.2n 0 123.25n {vdd} 125n {vdd} 125.05n 0 128.2n 0
+ 128.25n {vdd} 130n {vdd} 130.05n 0 133.2n 0 133.25n {vdd} 135n {vdd}
+ 135.05n 0 138.2n 0 138.25n {vdd} 140n {vdd} 140.05n 0 143.2n 0
+ 143.25n {vdd} 145n {vdd} 145.05n 0 148.2n 0 148.25n {vdd} 150n {vdd}
+ 150.05n 0 153.2n 0 153.25n {vdd} 155n {vdd} 155.05n 0 158.2n 0
+ 158.25n {vdd} 160n {vdd} 160.05n 0 163.2n 0 163.25n {vdd} 165n {vdd}
+ 165.05n 0 168.2n 0 168.25n {vdd} 170n {vdd} 170.05n 0 173.2n 0
+ 173.25n {vdd} 175n {vdd} 175.05n 0 178.2n 0 178.25n {vdd} 180n {vdd}
+ 180.05n 0 183.2n 0 183.25n {vdd} 185n {vdd} 185.05n 0 188.2n 0
+ 188.25n {vdd} 190n {vdd} 190.05n 0 193.2n 0 193.25n {vdd} 195n {vdd}
+ 195.05n 0 198.2n 0 198.25n {vdd} 200n {vdd} 200.05n 0 203.2n 0
+ 203.25n {vdd} 205n {vdd} 205.05n 0 208.2n 0 208.25n {vdd} 210n {vdd}
+ 210.05n 0 213.2n 0 213.25n {vdd} 215n {vdd} 215.05n 0 218.2n 0
+ 218.25n {vdd} 220n {vdd} 220.05n 0 223.2n 0 223.25n {vdd} 225n {vdd}
+ 225.05n 0 228.2n 0 228.25n {vdd} 230n {vdd} 230.05n 0 233.2n 0
+ 233.25n {vdd} 235n {vdd} 235.05n 0 238.2n 0 238.25n {vdd}
+ )
VGCLK GCLK 0 PWL(
+ 0n {vdd} 2.8n {vdd} 2.85n 0 5n 0 5.05n {vdd} 7.8n {vdd}
+ 7.85n 0 10n 0 10.05n {vdd} 12.8n {vdd} 12.85n 0 15n 0
+ 15.05n {vdd} 17.8n {vdd} 17.85n 0 20n 0 20.05n {vdd} 22.8n {vdd}
+ 22.85n 0 25n 0 25.05n {vdd} 27.8n {vdd} 27.85n 0 30n 0
+ 30.05n {vdd} 32.8n {vdd} 32.85n 0 35n 0 35.05n {vdd} 37.8n {vdd}
+ 37.85n 0 80n 0 80.05n {vdd} 82.8n {vdd} 82.85n 0 85n 0
+ 85.05n {vdd} 87.8n {vdd} 87.85n 0 90n 0 90.05n {vdd} 92.8n {vdd}
+ 92.85n 0 95n 0 95.05n {vdd} 97.8n {vdd} 97.85n 0 100n 0
+ 100.05n {vdd} 102.8n {vdd} 102.85n 0 105n 0 105.05n {vdd} 107.8n {vdd}
+ 107.85n 0 110n 0 110.05n {vdd} 112.8n {vdd} 112.85n 0 115n 0
+ 115.05n {vdd} 117.8n {vdd} 117.85n 0 160n 0 160.05n {vdd} 162.8n {vdd}
+ 162.85n 0 165n 0 165.05n {vdd} 167.8n {vdd} 167.85n 0 170n 0
+ 170.05n {vdd} 172.8n {vdd} 172.85n 0 175n 0 175.05n {vdd} 177.8n {vdd}
+ 177.85n 0 180n 0 180.05n {vdd} 182.8n {vdd} 182.85n 0 185n 0
+ 185.05n {vdd} 187.8n {vdd} 187.85n 0 190n 0 190.05n {vdd} 192.8n {vdd}
+ 192.85n 0 195n 0 195.05n {vdd} 197.8n {vdd} 197.85n 0
+ )
VWE WE 0 PWL(
+ 0n 0 3.2n 0 3.25n {vdd} 4.2n {vdd} 4.25n 0 8.2n 0
+ 8.25n {vdd} 9.2n {vdd} 9.25n 0 13.2n 0 13.25n {vdd} 14.2n {vdd}
+ 14.25n 0 18.2n 0 18.25n {vdd} 19.2n {vdd} 19.25n 0 23.2n 0
+ 23.25n {vdd} 24.2n {vdd} 24.25n 0 28.2n 0 28.25n {vdd} 29.2n {vdd}
+ 29.25n 0 33.2n 0 33.25n {vdd} 34.2n {vdd} 34.25n 0 38.2n 0
+ 38.25n {vdd} 39.2n {vdd} 39.25n 0 83.2n 0 83.25n {vdd} 84.2n {vdd}
+ 84.25n 0 88.2n 0 88.25n {vdd} 89.2n {vdd} 89.25n 0 93.2n 0
+ 93.25n {vdd} 94.2n {vdd} 94.25n 0 98.2n 0 98.25n {vdd} 99.2n {vdd}
+ 99.25n 0 103.2n 0 103.25n {vdd} 104.2n {vdd} 104.25n 0 108.2n 0
+ 108.25n {vdd} 109.2n {vdd} 109.25n 0 113.2n 0 113.25n {vdd} 114.2n {vdd}
+ 114.25n 0 118.2n 0 118.25n {vdd} 119.2n {vdd} 119.25n 0 163.2n 0
+ 163.25n {vdd} 164.2n {vdd} 164.25n 0 168.2n 0 168.25n {vdd} 169.2n {vdd}
+ 169.25n 0 173.2n 0 173.25n {vdd} 174.2n {vdd} 174.25n 0 178.2n 0
+ 178.25n {vdd} 179.2n {vdd} 179.25n 0 183.2n 0 183.25n {vdd} 184.2n {vdd}
+ 184.25n 0 188.2n 0 188.25n {vdd} 189.2n {vdd} 189.25n 0 193.2n 0
+ 193.25n {vdd} 194.2n {vdd} 194.25n 0 198.2n 0 198.25n {vdd} 199.2n {vdd}
+ 199.25n 0
+ )
VSAE SAE 0 PWL(
+ 0n 0 43.8n 0 43.85n {vdd} 44.75n {vdd} 44.8n 0 48.8n 0
+ 48.85n {vdd} 49.75n {vdd} 49.8n 0 53.8n 0 53.85n {vdd} 54.75n {vdd}
+ 54.8n 0 58.8n 0 58.85n {vdd} 59.75n {vdd} 59.8n 0 63.8n 0
+ 63.85n {vdd} 64.75n {vdd} 64.8n 0 68.8n 0 68.85n {vdd} 69.75n {vdd}
+ 69.8n 0 73.8n 0 73.85n {vdd} 74.75n {vdd} 74.8n 0 78.8n 0
+ 78.85n {vdd} 79.75n {vdd} 79.8n 0 123.8n 0 123.85n {vdd} 124.75n {vdd}
+ 124.8n 0 128.8n 0 128.85n {vdd} 129.75n {vdd} 129.8n 0 133.8n 0
+ 133.85n {vdd} 134.75n {vdd} 134.8n 0 138.8n 0 138.85n {vdd} 139.75n {vdd}
+ 139.8n 0 143.8n 0 143.85n {vdd} 144.75n {vdd} 144.8n 0 148.8n 0
+ 148.85n {vdd} 149.75n {vdd} 149.8n 0 153.8n 0 153.85n {vdd} 154.75n {vdd}
+ 154.8n 0 158.8n 0 158.85n {vdd} 159.75n {vdd} 159.8n 0 203.8n 0
+ 203.85n {vdd} 204.75n {vdd} 204.8n 0 208.8n 0 208.85n {vdd} 209.75n {vdd}
+ 209.8n 0 213.8n 0 213.85n {vdd} 214.75n {vdd} 214.8n 0 218.8n 0
+ 218.85n {vdd} 219.75n {vdd} 219.8n 0 223.8n 0 223.85n {vdd} 224.75n {vdd}
+ 224.8n 0 228.8n 0 228.85n {vdd} 229.75n {vdd} 229.8n 0 233.8n 0
+ 233.85n {vdd} 234.75n {vdd} 234.8n 0 238.8n 0 238.85n {vdd} 239.75n {vdd}
+ 239.8n 0
+ )
VSP SP 0 PWL(
+ 0n 0 44.15n 0 44.2n {vdd} 44.65n {vdd} 44.7n 0 49.15n 0
+ 49.2n {vdd} 49.65n {vdd} 49.7n 0 54.15n 0 54.2n {vdd} 54.65n {vdd}
+ 54.7n 0 59.15n 0 59.2n {vdd} 59.65n {vdd} 59.7n 0 64.15n 0
+ 64.2n {vdd} 64.65n {vdd} 64.7n 0 69.15n 0 69.2n {vdd} 69.65n {vdd}
+ 69.7n 0 74.15n 0 74.2n {vdd} 74.65n {vdd} 74.7n 0 79.15n 0
+ 79.2n {vdd} 79.65n {vdd} 79.7n 0 124.15n 0 124.2n {vdd} 124.65n {vdd}
+ 124.7n 0 129.15n 0 129.2n {vdd} 129.65n {vdd} 129.7n 0 134.15n 0
+ 134.2n {vdd} 134.65n {vdd} 134.7n 0 139.15n 0 139.2n {vdd} 139.65n {vdd}
+ 139.7n 0 144.15n 0 144.2n {vdd} 144.65n {vdd} 144.7n 0 149.15n 0
+ 149.2n {vdd} 149.65n {vdd} 149.7n 0 154.15n 0 154.2n {vdd} 154.65n {vdd}
+ 154.7n 0 159.15n 0 159.2n {vdd} 159.65n {vdd} 159.7n 0 204.15n 0
+ 204.2n {vdd} 204.65n {vdd} 204.7n 0 209.15n 0 209.2n {vdd} 209.65n {vdd}
+ 209.7n 0 214.15n 0 214.2n {vdd} 214.65n {vdd} 214.7n 0 219.15n 0
+ 219.2n {vdd} 219.65n {vdd} 219.7n 0 224.15n 0 224.2n {vdd} 224.65n {vdd}
+ 224.7n 0 229.15n 0 229.2n {vdd} 229.65n {vdd} 229.7n 0 234.15n 0
+ 234.2n {vdd} 234.65n {vdd} 234.7n 0 239.15n 0 239.2n {vdd} 239.65n {vdd}
+ 239.7n 0
+ )
VD0 D0 0 PWL(
+ 0n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd}
+ 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0
+ 30.05n {vdd} 35n {vdd} 35.05n 0 85n 0 85.05n {vdd} 90n {vdd}
+ 90.05n 0 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 105n 0
+ 105.05n {vdd} 110n {vdd} 110.05n 0 115n 0 115.05n {vdd}
+ )
VD1 D1 0 PWL(
+ 0n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0
+ 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd}
+ 30.05n 0 35n 0 35.05n {vdd} 85n {vdd} 85.05n 0 90n 0
+ 90.05n {vdd} 95n {vdd} 95.05n 0 100n 0 100.05n {vdd} 105n {vdd}
+ 105.05n 0 110n 0 110.05n {vdd} 115n {vdd} 115.05n 0 165n 0
+ 165.05n {vdd}
+ )
VD2 D2 0 PWL(
+ 0n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd}
+ 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0
+ 30.05n {vdd} 35n {vdd} 35.05n 0 85n 0 85.05n {vdd} 90n {vdd}
+ 90.05n 0 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 105n 0
+ 105.05n {vdd} 110n {vdd} 110.05n 0 115n 0 115.05n {vdd} 160n {vdd}
+ 160.05n 0 170n 0 170.05n {vdd}
+ )
VD3 D3 0 PWL(
+ 0n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0
+ 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd}
+ 30.05n 0 35n 0 35.05n {vdd} 85n {vdd} 85.05n 0 90n 0
+ 90.05n {vdd} 95n {vdd} 95.05n 0 100n 0 100.05n {vdd} 105n {vdd}
+ 105.05n 0 110n 0 110.05n {vdd} 115n {vdd} 115.05n 0 175n 0
+ 175.05n {vdd}
+ )
VD4 D4 0 PWL(
+ 0n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd}
+ 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0
+ 30.05n {vdd} 35n {vdd} 35.05n 0 85n 0 85.05n {vdd} 90n {vdd}
+ 90.05n 0 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 105n 0
+ 105.05n {vdd} 110n {vdd} 110.05n 0 115n 0 115.05n {vdd} 160n {vdd}
+ 160.05n 0 180n 0 180.05n {vdd}
+ )
VD5 D5 0 PWL(
+ 0n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0
+ 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd}
+ 30.05n 0 35n 0 35.05n {vdd} 85n {vdd} 85.05n 0 90n 0
+ 90.05n {vdd} 95n {vdd} 95.05n 0 100n 0 100.05n {vdd} 105n {vdd}
+ 105.05n 0 110n 0 110.05n {vdd} 115n {vdd} 115.05n 0 185n 0
+ 185.05n {vdd}
+ )
VD6 D6 0 PWL(
+ 0n {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd}
+ 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 30n 0
+ 30.05n {vdd} 35n {vdd} 35.05n 0 85n 0 85.05n {vdd} 90n {vdd}
+ 90.05n 0 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 105n 0
+ 105.05n {vdd} 110n {vdd} 110.05n 0 115n 0 115.05n {vdd} 160n {vdd}
+ 160.05n 0 190n 0 190.05n {vdd}
+ )
VD7 D7 0 PWL(
+ 0n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0
+ 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd}
+ 30.05n 0 35n 0 35.05n {vdd} 85n {vdd} 85.05n 0 90n 0
+ 90.05n {vdd} 95n {vdd} 95.05n 0 100n 0 100.05n {vdd} 105n {vdd}
+ 105.05n 0 110n 0 110.05n {vdd} 115n {vdd} 115.05n 0 195n 0
+ 195.05n {vdd}
+ )
