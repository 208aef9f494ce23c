* PRBS7 photocurrent, 254 bits
* Written by python3 -m piarxtia.eye > benches/prbs7.spice
IPD vdd pda dc {iavg} pwl(
+ 0 {ilow} 6e-09 {ilow} 6.08e-09 {ihigh} 7e-09 {ihigh}
+ 7.08e-09 {ilow} 1.2e-08 {ilow} 1.208e-08 {ihigh} 1.4e-08 {ihigh}
+ 1.408e-08 {ilow} 1.8e-08 {ilow} 1.808e-08 {ihigh} 1.9e-08 {ihigh}
+ 1.908e-08 {ilow} 2e-08 {ilow} 2.008e-08 {ihigh} 2.1e-08 {ihigh}
+ 2.108e-08 {ilow} 2.4e-08 {ilow} 2.408e-08 {ihigh} 2.8e-08 {ihigh}
+ 2.808e-08 {ilow} 3e-08 {ilow} 3.008e-08 {ihigh} 3.1e-08 {ihigh}
+ 3.108e-08 {ilow} 3.4e-08 {ilow} 3.408e-08 {ihigh} 3.5e-08 {ihigh}
+ 3.508e-08 {ilow} 3.6e-08 {ilow} 3.608e-08 {ihigh} 3.8e-08 {ihigh}
+ 3.808e-08 {ilow} 4e-08 {ilow} 4.008e-08 {ihigh} 4.3e-08 {ihigh}
+ 4.308e-08 {ilow} 4.4e-08 {ilow} 4.408e-08 {ihigh} 4.5e-08 {ihigh}
+ 4.508e-08 {ilow} 4.6e-08 {ilow} 4.608e-08 {ihigh} 4.7e-08 {ihigh}
+ 4.708e-08 {ilow} 4.9e-08 {ilow} 4.908e-08 {ihigh} 5.4e-08 {ihigh}
+ 5.408e-08 {ilow} 5.5e-08 {ilow} 5.508e-08 {ihigh} 5.6e-08 {ihigh}
+ 5.608e-08 {ilow} 6e-08 {ilow} 6.008e-08 {ihigh} 6.3e-08 {ihigh}
+ 6.308e-08 {ilow} 6.6e-08 {ilow} 6.608e-08 {ihigh} 6.7e-08 {ihigh}
+ 6.708e-08 {ilow} 6.9e-08 {ilow} 6.908e-08 {ihigh} 7e-08 {ihigh}
+ 7.008e-08 {ilow} 7.2e-08 {ilow} 7.208e-08 {ihigh} 7.4e-08 {ihigh}
+ 7.408e-08 {ilow} 7.5e-08 {ilow} 7.508e-08 {ihigh} 7.7e-08 {ihigh}
+ 7.708e-08 {ilow} 7.8e-08 {ilow} 7.808e-08 {ihigh} 7.9e-08 {ihigh}
+ 7.908e-08 {ilow} 8e-08 {ilow} 8.008e-08 {ihigh} 8.2e-08 {ihigh}
+ 8.208e-08 {ilow} 8.3e-08 {ilow} 8.308e-08 {ihigh} 8.7e-08 {ihigh}
+ 8.708e-08 {ilow} 8.8e-08 {ilow} 8.808e-08 {ihigh} 9e-08 {ihigh}
+ 9.008e-08 {ilow} 9.3e-08 {ilow} 9.308e-08 {ihigh} 9.5e-08 {ihigh}
+ 9.508e-08 {ilow} 9.6e-08 {ilow} 9.608e-08 {ihigh} 9.7e-08 {ihigh}
+ 9.708e-08 {ilow} 9.9e-08 {ilow} 9.908e-08 {ihigh} 1e-07 {ihigh}
+ 1.0008e-07 {ilow} 1.01e-07 {ilow} 1.0108e-07 {ihigh} 1.04e-07 {ihigh}
+ 1.0408e-07 {ilow} 1.05e-07 {ilow} 1.0508e-07 {ihigh} 1.08e-07 {ihigh}
+ 1.0808e-07 {ilow} 1.1e-07 {ilow} 1.1008e-07 {ihigh} 1.12e-07 {ihigh}
+ 1.1208e-07 {ilow} 1.14e-07 {ilow} 1.1408e-07 {ihigh} 1.15e-07 {ihigh}
+ 1.1508e-07 {ilow} 1.16e-07 {ilow} 1.1608e-07 {ihigh} 1.17e-07 {ihigh}
+ 1.1708e-07 {ilow} 1.18e-07 {ilow} 1.1808e-07 {ihigh} 1.19e-07 {ihigh}
+ 1.1908e-07 {ilow} 1.2e-07 {ilow} 1.2008e-07 {ihigh} 1.27e-07 {ihigh}
+ 1.2708e-07 {ilow} 1.33e-07 {ilow} 1.3308e-07 {ihigh} 1.34e-07 {ihigh}
+ 1.3408e-07 {ilow} 1.39e-07 {ilow} 1.3908e-07 {ihigh} 1.41e-07 {ihigh}
+ 1.4108e-07 {ilow} 1.45e-07 {ilow} 1.4508e-07 {ihigh} 1.46e-07 {ihigh}
+ 1.4608e-07 {ilow} 1.47e-07 {ilow} 1.4708e-07 {ihigh} 1.48e-07 {ihigh}
+ 1.4808e-07 {ilow} 1.51e-07 {ilow} 1.5108e-07 {ihigh} 1.55e-07 {ihigh}
+ 1.5508e-07 {ilow} 1.57e-07 {ilow} 1.5708e-07 {ihigh} 1.58e-07 {ihigh}
+ 1.5808e-07 {ilow} 1.61e-07 {ilow} 1.6108e-07 {ihigh} 1.62e-07 {ihigh}
+ 1.6208e-07 {ilow} 1.63e-07 {ilow} 1.6308e-07 {ihigh} 1.65e-07 {ihigh}
+ 1.6508e-07 {ilow} 1.67e-07 {ilow} 1.6708e-07 {ihigh} 1.7e-07 {ihigh}
+ 1.7008e-07 {ilow} 1.71e-07 {ilow} 1.7108e-07 {ihigh} 1.72e-07 {ihigh}
+ 1.7208e-07 {ilow} 1.73e-07 {ilow} 1.7308e-07 {ihigh} 1.74e-07 {ihigh}
+ 1.7408e-07 {ilow} 1.76e-07 {ilow} 1.7608e-07 {ihigh} 1.81e-07 {ihigh}
+ 1.8108e-07 {ilow} 1.82e-07 {ilow} 1.8208e-07 {ihigh} 1.83e-07 {ihigh}
+ 1.8308e-07 {ilow} 1.87e-07 {ilow} 1.8708e-07 {ihigh} 1.9e-07 {ihigh}
+ 1.9008e-07 {ilow} 1.93e-07 {ilow} 1.9308e-07 {ihigh} 1.94e-07 {ihigh}
+ 1.9408e-07 {ilow} 1.96e-07 {ilow} 1.9608e-07 {ihigh} 1.97e-07 {ihigh}
+ 1.9708e-07 {ilow} 1.99e-07 {ilow} 1.9908e-07 {ihigh} 2.01e-07 {ihigh}
+ 2.0108e-07 {ilow} 2.02e-07 {ilow} 2.0208e-07 {ihigh} 2.04e-07 {ihigh}
+ 2.0408e-07 {ilow} 2.05e-07 {ilow} 2.0508e-07 {ihigh} 2.06e-07 {ihigh}
+ 2.0608e-07 {ilow} 2.07e-07 {ilow} 2.0708e-07 {ihigh} 2.09e-07 {ihigh}
+ 2.0908e-07 {ilow} 2.1e-07 {ilow} 2.1008e-07 {ihigh} 2.14e-07 {ihigh}
+ 2.1408e-07 {ilow} 2.15e-07 {ilow} 2.1508e-07 {ihigh} 2.17e-07 {ihigh}
+ 2.1708e-07 {ilow} 2.2e-07 {ilow} 2.2008e-07 {ihigh} 2.22e-07 {ihigh}
+ 2.2208e-07 {ilow} 2.23e-07 {ilow} 2.2308e-07 {ihigh} 2.24e-07 {ihigh}
+ 2.2408e-07 {ilow} 2.26e-07 {ilow} 2.2608e-07 {ihigh} 2.27e-07 {ihigh}
+ 2.2708e-07 {ilow} 2.28e-07 {ilow} 2.2808e-07 {ihigh} 2.31e-07 {ihigh}
+ 2.3108e-07 {ilow} 2.32e-07 {ilow} 2.3208e-07 {ihigh} 2.35e-07 {ihigh}
+ 2.3508e-07 {ilow} 2.37e-07 {ilow} 2.3708e-07 {ihigh} 2.39e-07 {ihigh}
+ 2.3908e-07 {ilow} 2.41e-07 {ilow} 2.4108e-07 {ihigh} 2.42e-07 {ihigh}
+ 2.4208e-07 {ilow} 2.43e-07 {ilow} 2.4308e-07 {ihigh} 2.44e-07 {ihigh}
+ 2.4408e-07 {ilow} 2.45e-07 {ilow} 2.4508e-07 {ihigh} 2.46e-07 {ihigh}
+ 2.4608e-07 {ilow} 2.47e-07 {ilow} 2.4708e-07 {ihigh} 2.54e-07 {ihigh}
+ )
