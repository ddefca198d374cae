* Band code against channel centre, provisional nearest code
.param band_code = {fch_mhz == 474 ? 31 : fch_mhz == 482 ? 30 : fch_mhz == 490 ? 29 : fch_mhz == 498 ? 28 : fch_mhz == 506 ? 28 : fch_mhz == 514 ? 27 : fch_mhz == 522 ? 26 : fch_mhz == 530 ? 25 : fch_mhz == 538 ? 25 : fch_mhz == 546 ? 24 : fch_mhz == 554 ? 23 : fch_mhz == 562 ? 23 : fch_mhz == 570 ? 22 : fch_mhz == 578 ? 22 : fch_mhz == 586 ? 21 : fch_mhz == 594 ? 20 : fch_mhz == 602 ? 20 : fch_mhz == 610 ? 19 : fch_mhz == 618 ? 19 : fch_mhz == 626 ? 18 : fch_mhz == 634 ? 18 : fch_mhz == 642 ? 17 : fch_mhz == 650 ? 17 : fch_mhz == 658 ? 16 : fch_mhz == 666 ? 16 : fch_mhz == 674 ? 16 : fch_mhz == 682 ? 15 : fch_mhz == 690 ? 15 : fch_mhz == 698 ? 14 : fch_mhz == 706 ? 14 : fch_mhz == 714 ? 14 : fch_mhz == 722 ? 13 : fch_mhz == 730 ? 13 : fch_mhz == 738 ? 12 : fch_mhz == 746 ? 12 : fch_mhz == 754 ? 12 : fch_mhz == 762 ? 11 : fch_mhz == 770 ? 11 : fch_mhz == 778 ? 11 : fch_mhz == 786 ? 11 : fch_mhz == 794 ? 10 : fch_mhz == 802 ? 10 : fch_mhz == 810 ? 10 : fch_mhz == 818 ? 9 : fch_mhz == 826 ? 9 : fch_mhz == 834 ? 9 : fch_mhz == 842 ? 9 : fch_mhz == 850 ? 8 : fch_mhz == 858 ? 8 : fch_mhz == 1220 ? 0 : 1/0}
