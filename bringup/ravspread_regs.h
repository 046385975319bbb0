/* ravspread registers */

#ifndef RAVSPREAD_REGS_H
#define RAVSPREAD_REGS_H

/* Addresses */
#define RAVSPREAD_CONTROL     0x00u
#define RAVSPREAD_RATIO_INT   0x01u
#define RAVSPREAD_RATIO_FRAC  0x02u
#define RAVSPREAD_RING_HOLD   0x03u
#define RAVSPREAD_MANUAL      0x04u
#define RAVSPREAD_GAIN_TARGET 0x05u
#define RAVSPREAD_TRACK       0x06u
#define RAVSPREAD_TRACK_INTERVAL 0x07u
#define RAVSPREAD_STATUS      0x08u
#define RAVSPREAD_RESULT      0x09u
#define RAVSPREAD_BAND_COUNT  0x0Au
#define RAVSPREAD_GAIN_DELTA  0x0Bu
#define RAVSPREAD_TRACK_CODE  0x0Cu
#define RAVSPREAD_TABLE       0x40u

/* The table holds the first half of the period, and 0x60 to 0x7F are reserved */
#define RAVSPREAD_TABLE_ENTRIES 32u

/* CONTROL */
#define RAVSPREAD_CONTROL_ENABLE    (1u << 0)
#define RAVSPREAD_CONTROL_SPREAD_EN (1u << 1)
#define RAVSPREAD_CONTROL_RECAL     (1u << 2)
#define RAVSPREAD_CONTROL_MANUAL    (1u << 3)

/* RATIO_INT and GAIN_TARGET */
#define RAVSPREAD_RATIO_INT_MASK       0x1Fu
#define RAVSPREAD_GAIN_TARGET_MASK     0xFFFu
#define RAVSPREAD_GAIN_TARGET_DEFAULT  361u

/* TRACK, TRACK_INTERVAL and TRACK_CODE */
#define RAVSPREAD_TRACK_ENABLE           (1u << 0)
#define RAVSPREAD_TRACK_RECAL            (1u << 1)
#define RAVSPREAD_TRACK_INTERVAL_DEFAULT 512u
#define RAVSPREAD_TRACK_INTERVAL_MIN     512u
#define RAVSPREAD_TRACK_CODE_MIDDLE      128u
#define RAVSPREAD_TRACK_CODE_MASK        0xFFu

/* STATUS */
#define RAVSPREAD_STATUS_LOCK      (1u << 0)
#define RAVSPREAD_STATUS_CAL_FAIL  (1u << 1)
#define RAVSPREAD_STATUS_LOSS_SEEN (1u << 2)
#define RAVSPREAD_STATUS_TRACK_END (1u << 7)
#define RAVSPREAD_STATUS_STATE(word) (((word) >> 3) & 0xFu)
#define RAVSPREAD_STATUS_CAUSE(word) (((word) >> 8) & 0x3u)

/* Sequencer states */
#define RAVSPREAD_STATE_OFF         0u
#define RAVSPREAD_STATE_START       1u
#define RAVSPREAD_STATE_SETTLE      2u
#define RAVSPREAD_STATE_BAND_SETTLE 3u
#define RAVSPREAD_STATE_BAND_COUNT  4u
#define RAVSPREAD_STATE_GAIN_SETTLE 5u
#define RAVSPREAD_STATE_GAIN_COUNT  6u
#define RAVSPREAD_STATE_TRIM        7u
#define RAVSPREAD_STATE_LOCK_WAIT   8u
#define RAVSPREAD_STATE_RUNNING     9u
#define RAVSPREAD_STATE_FAIL        10u
#define RAVSPREAD_STATE_MANUAL      11u

/* Failure causes */
#define RAVSPREAD_CAUSE_BAND    1u
#define RAVSPREAD_CAUSE_GAIN    2u
#define RAVSPREAD_CAUSE_TIMEOUT 3u

/* RESULT */
#define RAVSPREAD_RESULT_BAND(word) ((word) & 0x1Fu)
#define RAVSPREAD_RESULT_CODE(word) (((word) >> 8) & 0x7u)

#endif
