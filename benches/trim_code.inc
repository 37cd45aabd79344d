* final trim code from the controller's outputs, read 2 ns before t_end
.meas tran bit7 find v(xchan.trim7_c) at={t_end - 2n}
.meas tran bit6 find v(xchan.trim6_c) at={t_end - 2n}
.meas tran bit5 find v(xchan.trim5_c) at={t_end - 2n}
.meas tran bit4 find v(xchan.trim4_c) at={t_end - 2n}
.meas tran bit3 find v(xchan.trim3_c) at={t_end - 2n}
.meas tran bit2 find v(xchan.trim2_c) at={t_end - 2n}
.meas tran bit1 find v(xchan.trim1_c) at={t_end - 2n}
.meas tran bit0 find v(xchan.trim0_c) at={t_end - 2n}
.meas tran trim_code param='128*(bit7 > vdd/2) + 64*(bit6 > vdd/2) + 32*(bit5 > vdd/2) + 16*(bit4 > vdd/2) + 8*(bit3 > vdd/2) + 4*(bit2 > vdd/2) + 2*(bit1 > vdd/2) + (bit0 > vdd/2)'
.meas tran trim_margin param='min(trim_code, 255 - trim_code)'
