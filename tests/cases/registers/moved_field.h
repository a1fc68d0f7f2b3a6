/* ------------------------------------------------------------------
 * moved_field.h  Small register map with STATUS.phase one bit up
 * ------------------------------------------------------------------ */
#define HARDIX_REG_ID                  0x000u
#define HARDIX_REG_STATUS              0x008u
#define HARDIX_REG_ACK_LIMIT           0x018u
#define HARDIX_REG_BYTE0               0x040u
#define HARDIX_REG_BYTE1               0x044u

#define HARDIX_IDENTITY                0x48580002u

#define HARDIX_STATUS_BUSY_SHIFT       0
#define HARDIX_STATUS_BUSY_WIDTH       1
#define HARDIX_STATUS_PHASE_SHIFT      5
#define HARDIX_STATUS_PHASE_WIDTH      3
#define HARDIX_ACK_LIMIT_WORDS_SHIFT   0
#define HARDIX_ACK_LIMIT_WORDS_WIDTH   16
#define HARDIX_BYTE_STROBE_CODE_SHIFT  0
#define HARDIX_BYTE_STROBE_CODE_WIDTH  7
#define HARDIX_BYTE_LADDER_CODE_SHIFT  8
#define HARDIX_BYTE_LADDER_CODE_WIDTH  5
